// Model tests with known answers; the first argument may name a characterised parameter file
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <random>
#include <stdexcept>
#include <string>

#include "ermin_model.h"

namespace {

int failures = 0;

void check(bool condition, const std::string& what) {
  if (!condition) {
    ++failures;
    std::printf("FAIL %s\n", what.c_str());
  }
}

void check_near(double value, double expected, double tolerance, const std::string& what) {
  check(std::abs(value - expected) <= tolerance,
        what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

void check_throws(const std::function<void()>& action, const std::string& what) {
  try {
    action();
  } catch (const std::exception&) {
    return;
  }
  check(false, what + " did not throw");
}

// A parameter set like the tt characterisation, typed in for the tests alone
const char* example = R"(# test parameters
bitrate = 8e9
vdd_v = 0.7
temperature_c = 25
transmitter_swing_v = 0.4
transmitter_edge_ps = 41.667
transmitter_source_ohm = 50
receiver_resistance_ohm = 101.6
receiver_capacitance_ff = 1.45
ctle_gain = 0.7026
ctle_zero_hz_0 = 7.146e8
ctle_pole_hz_0 = 2.516e9
ctle_pole_hz_1 = 3.346e10
ctle_pole_hz_2 = 1.341e11
sampler_aperture_ps = 9
sampler_trim_step_mv = 3.33
sampler_offset_sigma_mv = 0
sampler_noise_mv = 2
sampler_resolve_ps = 31
sampler_regeneration_ps = 1.8
sampler_input_ff = 0.6
jitter_ps = 1
clock_data_ps = 690
clock_edge_ps = 690
clock_spacing_data_ps = 0
clock_spacing_edge_ps = 0
line_data_ps_at_0 = 0
line_data_ps_at_512 = 218
line_data_ps_at_1023 = 439
line_edge_ps_at_0 = 0
line_edge_ps_at_256 = 218
line_edge_ps_at_511 = 438
deskew_ps_at_0 = 0
deskew_ps_at_32 = 40.6
deskew_ps_at_63 = 80.6
phase_trim_even_step_ps = 1.5
phase_trim_odd_step_ps = 1.5
phase_skew_sigma_ps = 0
path_per_v = -1.2
path_per_c = 0.0008
range_per_v = -1.0
range_per_c = 0.0006
)";

std::string without(const std::string& name, std::string text = example) {
  const auto start = text.find("\n" + name + " ");
  const auto end = text.find('\n', start + 1);
  return text.erase(start, end - start);
}

std::string replaced(const std::string& name, const std::string& line) {
  std::string text = example;
  const auto start = text.find("\n" + name + " ") + 1;
  const auto end = text.find('\n', start);
  return text.replace(start, end - start, line);
}

ermin::LaneCodes codes_at(int coded, int codee) {
  ermin::LaneCodes codes{coded, codee, ermin::deskew_mid, ermin::deskew_mid, {16, 16, 16, 16}, {0, 0, 0, 0}, false};
  return codes;
}

// data code whose worse phase lies nearest its eye centre
int centred_code(const ermin::Receiver& receiver, int lane) {
  int best = 0;
  for (int code = 0; code <= 1023; ++code)
    if (std::abs(receiver.sampling_error_ui(lane, codes_at(code, 0))) <
        std::abs(receiver.sampling_error_ui(lane, codes_at(best, 0))))
      best = code;
  return best;
}

void test_channel() {
  check_near(ermin::channel_loss_db(4e9), 14.00, 0.1, "loss at 4 GHz");
  check(ermin::channel_loss_db(1e9) < ermin::channel_loss_db(2e9), "loss rises with frequency");
}

void test_parameters() {
  const auto p = ermin::parse_parameters(example);
  check_near(p.ctle_poles_hz.size(), 3, 0, "three CTLE poles");
  check_near(p.line_data.at(256), 109, 1e-9, "line table halfway between codes");
  check_near(p.line_data.at(1023), 439, 1e-9, "line table at its last code");
  check_throws([&] { p.line_data.at(1024); }, "code beyond the table");
  check_throws([] { ermin::parse_parameters(without("sampler_aperture_ps")); }, "missing aperture");
  check_throws([] { ermin::parse_parameters(without("ctle_zero_hz_0")); }, "missing CTLE zero");
  check_throws([] { ermin::parse_parameters(replaced("jitter_ps", "jitter_ps = 1 ps")); }, "garbled value");
  check_throws([] { ermin::parse_parameters(replaced("jitter_ps", "jitter_ps 1")); }, "line without '='");
  check_throws([] { ermin::parse_parameters(replaced("jitter_ps", "jitter_ps = nan")); }, "NaN value");
  check_throws([] { ermin::parse_parameters(replaced("jitter_ps", "jiter_ps = 1")); }, "unknown name");
  check_throws([] { ermin::parse_parameters(std::string(example) + "jitter_ps = 2\n"); }, "name given twice");
  check_throws([] { ermin::load_parameters("/nonexistent/model_parameters.txt"); }, "missing file");
  check(p.drift_coefficients, "coefficients read");
  check_throws([] { ermin::parse_parameters(without("range_per_c")); }, "one coefficient missing of four");
  std::string held = example;
  for (const char* name : {"path_per_v", "path_per_c", "range_per_v", "range_per_c"}) held = without(name, held);
  const auto fixed = ermin::parse_parameters(held);
  check(!fixed.drift_coefficients, "no coefficients, so conditions are held");
  ermin::Receiver receiver(fixed, {0.0, 18.0, -25.0, 30.0}, 7);
  receiver.set_conditions({fixed.vdd_v, fixed.temperature_c});
  check_throws([&] { receiver.set_conditions({fixed.vdd_v - 0.01, fixed.temperature_c}); }, "held supply moved");
  check_throws([&] { receiver.set_conditions({fixed.vdd_v, fixed.temperature_c + 1}); }, "held temperature moved");
}

void test_prbs_and_eye() {
  const auto bits = ermin::prbs7(7, 0x5A);
  check(bits == std::vector<int>({1, 1, 0, 1, 1, 1, 1}), "PRBS7 from 0x5A starts 1101111");

  // one cursor of 1 V and one post-cursor of 0.25 V, four samples a UI
  std::vector<double> pulse(40, 0.0);
  pulse[20] = 1.0;
  check_near(ermin::prbs7_eye(pulse, 4, 0.2).best(), 0.4, 1e-12, "eye of a clean pulse");
  pulse[24] = 0.25;
  check_near(ermin::prbs7_eye(pulse, 4, 0.2).best(), 0.3, 1e-12, "eye with a post-cursor");
  pulse[24] = -0.25;
  check_near(ermin::prbs7_eye(pulse, 4, 0.2).best(), 0.3, 1e-12, "eye with a negative post-cursor");
  pulse[16] = 0.1;
  check_near(ermin::prbs7_eye(pulse, 4, 0.2).best(), 0.26, 1e-12, "eye with a pre-cursor too");
}

void test_link() {
  const auto p = ermin::parse_parameters(example);
  const ermin::Link link(p);
  const double dc = std::abs(link.response(1.0));
  // The skin effect leaves a tail of tens of nanoseconds, so the response is taken over 128 ns.
  const auto taps = link.impulse_response(link.step_s(), 1 << 15);
  double sum = 0;
  for (double tap : taps) sum += tap;
  check_near(sum, dc, 0.02 * dc, "impulse response sums to the DC gain");
  const auto out = ermin::Link::filter(taps, std::vector<double>(1 << 15, 1.0));
  check_near(out.back(), dc, 0.02 * dc, "a constant passes at the DC gain");
  check(link.clock_delay_s() > 1.3e-9 && link.clock_delay_s() < 1.7e-9, "clock reaches the pads after the channel delay");
}

void test_receiver() {
  const auto p = ermin::parse_parameters(example);
  ermin::Receiver receiver(p, {0.0, 18.0, -25.0, 30.0}, 7);
  check(receiver.eye_height_mv() > 100 && receiver.eye_height_mv() < 400, "eye height in a sane range");

  // half a UI more delay moves the sampling point by half a UI
  const int centre = centred_code(receiver, 0);
  check_near(receiver.sampling_error_ui(0, codes_at(centre, 0)), 0.0, 0.02, "centred code");
  const auto shifted = receiver.sampling_error_ui(0, codes_at(centre + (centre < 512 ? 146 : -146), 0));
  check_near(std::abs(shifted), 0.5, 0.03, "146 codes move the point half a UI");

  // lane skew: lane 1 arrives 18 ps late, so its centred code is 18 ps later, modulo one UI
  const int late = centred_code(receiver, 1);
  const double moved_ps = std::remainder(p.line_data.at(late) - p.line_data.at(centre), 125.0);
  check_near(moved_ps, 18.0, 0.5, "lane 1 centres 18 ps later");

  // PRBS7 through lane 0 at the centred code: every bit back, in order
  auto codes = codes_at(centre, 0);
  std::vector<int> sent_bits = ermin::prbs7(127 * 8, 0x7F), received;
  for (int n = 0; n < 127 + receiver.latency_bytes(); ++n) {
    uint8_t byte = 0;
    for (int bit = 0; bit < 8; ++bit) byte |= sent_bits[(8 * n + bit) % sent_bits.size()] << bit;
    uint8_t data = 0, edge = 0;
    receiver.byte(0, codes, byte, &data, &edge);
    for (int bit = 0; bit < 8; ++bit) received.push_back((data >> bit) & 1);
  }
  int best_errors = 1 << 30;
  for (int offset = 0; offset < 8 * (receiver.latency_bytes() + 1); ++offset) {
    int errors = 0;
    for (int k = 0; k < 8 * 100; ++k) errors += received[offset + k] != sent_bits[k];
    best_errors = std::min(best_errors, errors);
  }
  check(best_errors == 0, "PRBS7 comes back without error at the centred code");
  check(receiver.bits() == 8LL * (127 + receiver.latency_bytes()), "bits counted");

  // With cal the inputs are shorted, so each sampler gives the sign of its own threshold. Even data
  // bits come from the even sampler, so raising its threshold and lowering the odd one's gives 0xAA.
  codes.cal = true;
  codes.sampler_trim[0] = 15;
  codes.sampler_trim[1] = 16 + 15;
  uint8_t data = 0, edge = 0;
  receiver.byte(0, codes, 0x00, &data, &edge);
  check(data == 0xAA, "cal with even raised and odd lowered gives 0xAA, got " + std::to_string(data));
  codes.sampler_trim[0] = 16 + 15;
  codes.sampler_trim[1] = 15;
  receiver.byte(0, codes, 0xFF, &data, &edge);
  check(data == 0x55, "swapped trims give 0x55, got " + std::to_string(data));

  // the worse phase is reported, whichever it is
  auto trimmed = codes_at(centre, 0);
  const double centred_error = receiver.sampling_error_ui(0, trimmed);
  trimmed.phase_trim[0] = 26;
  check_near(receiver.sampling_error_ui(0, trimmed), centred_error + 0.12, 0.01, "even phase 15 ps late");
  trimmed.phase_trim[0] = 16;
  trimmed.phase_trim[1] = 6;
  check_near(receiver.sampling_error_ui(0, trimmed), centred_error - 0.12, 0.01, "odd phase 15 ps early");

  // a lower supply slows the clock path by path_per_v
  const double before = receiver.sampling_time_s(0, codes_at(0, 0), false, false);
  receiver.set_conditions({0.665, 25});
  const double after = receiver.sampling_time_s(0, codes_at(0, 0), false, false);
  check_near((after - before) * 1e12, 690 * 1.2 * 0.035, 0.01, "supply coefficient on the fixed path");

  check_throws([&] { receiver.byte(4, codes, 0, &data, &edge); }, "lane 4");
  check_throws([&] { receiver.byte(0, codes_at(1024, 0), 0, &data, &edge); }, "data code 1024");
}

// sampler input summed tap by tap from the pulse, against the receiver's tables
void test_input_sum() {
  auto p = ermin::parse_parameters(example);
  ermin::Receiver receiver(p, {0.0, 18.0, -25.0, 30.0}, 3);
  const ermin::Link link(p);
  const double ui = 1 / p.bitrate;
  std::mt19937_64 random(5);
  std::vector<int> bits;
  const auto codes = codes_at(300, 150);
  uint8_t data = 0, edge = 0;
  for (int n = 0; n < 200; ++n) {
    const auto sent = static_cast<uint8_t>(random());
    for (int bit = 0; bit < 8; ++bit) bits.push_back((sent >> bit) & 1);
    receiver.byte(2, codes, sent, &data, &edge);
    if (n != 3 && n != 199) continue;
    // Early on, times before the first bit and among the first bits; later, a time deep in the stream, as
    // the receiver keeps only the bits that the pulse still reaches.
    const std::vector<double> times = n == 3 ? std::vector<double>{-1.3e-9, 0.77e-9, 3.1e-9}
                                             : std::vector<double>{8 * n * ui - 2.5e-9 + 0.37e-12};
    for (double time : times) {
      double expected = 0;
      for (long long k = -400; k < static_cast<long long>(bits.size()); ++k) {
        const double level = k >= 0 && bits[k] ? 1.0 : -1.0;
        expected += level * link.pulse_at(time - (-25e-12) - k * ui);
      }
      expected *= p.transmitter_swing_v;
      check_near(receiver.input_v(2, time), expected, 1e-12, "tabled input against the tap sum at " + std::to_string(time * 1e12) + " ps after byte " + std::to_string(n));
    }
  }
  check_throws([&] { receiver.input_v(2, 8 * 200 * ui + 3e-9); }, "input needing a bit not yet sent");
  check_throws([&] { receiver.input_v(2, std::nan("")); }, "input at a time that is not a number");
}

// Phase skews are odd minus even, a data skew moves only the data pair, and the error is signed.
// Undriven bits (LP-00) reach the sampler as a differential zero, midway between one and zero.
void test_undriven() {
  auto p = ermin::parse_parameters(example);
  ermin::Receiver receiver(p, {0.0, 18.0, -25.0, 30.0}, 3);
  const ermin::Link link(p);
  const double ui = 1 / p.bitrate;
  std::mt19937_64 random(7);
  std::vector<double> levels;
  const auto codes = codes_at(300, 150);
  uint8_t data = 0, edge = 0;
  for (int n = 0; n < 120; ++n) {
    const auto sent = static_cast<uint8_t>(random());
    const uint8_t undriven = (n >= 40 && n < 60) ? 0xFF : (n == 80 ? 0x0F : 0x00);
    for (int bit = 0; bit < 8; ++bit)
      levels.push_back((undriven >> bit) & 1 ? 0.0 : ((sent >> bit) & 1 ? 1.0 : -1.0));
    receiver.byte(1, codes, sent, &data, &edge, undriven);
    if (n != 58 && n != 62 && n != 81 && n != 119) continue;
    const double time = 8 * n * ui - 0.4e-9 + 0.21e-12;
    double expected = 0;
    for (long long k = -400; k < static_cast<long long>(levels.size()); ++k)
      expected += (k >= 0 ? levels[k] : -1.0) * link.pulse_at(time - 18e-12 - k * ui);
    expected *= p.transmitter_swing_v;
    check_near(receiver.input_v(1, time), expected, 1e-12, "input with undriven bits after byte " + std::to_string(n));
  }

  // a long differential zero settles to nothing at the sampler
  ermin::Receiver quiet(p, {0.0, 0.0, 0.0, 0.0}, 3);
  for (int n = 0; n < 100; ++n) quiet.byte(0, codes, static_cast<uint8_t>(random()), &data, &edge, 0xFF);
  check_near(quiet.input_v(0, 8 * 99 * ui), 0.0, 1e-12, "sampler input after 100 undriven bytes");
}

void test_phase_skew() {
  const auto p = ermin::parse_parameters(example);
  ermin::Receiver receiver(p, {0.0, 18.0, -25.0, 30.0}, 7);
  const auto codes = codes_at(500, 250);
  auto spread_ps = [&](int lane, bool edge) {
    return 1e12 * (receiver.sampling_time_s(lane, codes, edge, true) - receiver.sampling_time_s(lane, codes, edge, false));
  };
  const double edge_even = receiver.sampling_time_s(1, codes, true, false);
  receiver.set_phase_skew(1, 15, -5);
  check_near(spread_ps(1, false), 15, 1e-6, "data pair odd 15 ps after even");
  check_near(spread_ps(1, true), -5, 1e-6, "edge pair odd 5 ps before even");
  check_near(receiver.phase_skew_ps(1, false), 15, 0, "data skew read back");
  check_near(receiver.phase_skew_ps(1, true), -5, 0, "edge skew read back");
  check_near(1e12 * (receiver.sampling_time_s(1, codes, true, false) - edge_even), 2.5, 1e-6, "edge even moves half the skew");
  check_near(spread_ps(0, false), 0, 1e-9, "another lane keeps its own skew");
  check_throws([&] { receiver.set_phase_skew(4, 0, 0); }, "phase skew on lane 4");
  check_throws([&] { receiver.set_phase_skew(0, std::nan(""), 0); }, "phase skew that is not a number");
  check_throws([&] { receiver.set_phase_skew(0, 0, 200); }, "phase skew beyond one UI");

  // Each phase in turn is the worse, early and late, and the sign says which one was taken. The centred
  // error e0 is common to both phases, and a trim code moves its phase 1.5 ps.
  const int centre = centred_code(receiver, 0);
  const double e0 = receiver.sampling_error_ui(0, codes_at(centre, 0));
  struct Case {
    double skew_ps;
    int trim_even, trim_odd;
    double expected_ps;
    const char* what;
  };
  const Case cases[] = {{20, 20, 16, 10, "odd late, even 4 ps early"},
                        {-20, 12, 16, -10, "odd early, even 4 ps late"},
                        {20, 16, 12, -10, "even early, odd 4 ps late"},
                        {-20, 16, 20, 10, "even late, odd 4 ps early"}};
  for (const auto& one : cases) {
    receiver.set_phase_skew(0, one.skew_ps, 0);
    auto trimmed = codes_at(centre, 0);
    trimmed.phase_trim[0] = one.trim_even;
    trimmed.phase_trim[1] = one.trim_odd;
    check_near(receiver.sampling_error_ui(0, trimmed), e0 + one.expected_ps / 125, 0.002, one.what);
  }
  receiver.set_phase_skew(0, 0, 0);
  check_near(receiver.sampling_error_ui(0, codes_at(centre + 20, 0)), e0 + 20 * 439.0 / 1023 / 125, 0.002,
             "a longer data code samples late, so the error grows");
}

// A set offset replaces the drawn one of that sampler alone. With cal each sampler gives the sign of
// its own threshold, and 20 mV is ten times the noise.
void test_sampler_offset() {
  const auto p = ermin::parse_parameters(example);
  ermin::Receiver receiver(p, {0.0, 18.0, -25.0, 30.0}, 7);
  auto codes = codes_at(500, 250);
  codes.cal = true;
  receiver.set_sampler_offset(2, 0, 20);
  receiver.set_sampler_offset(2, 1, -20);
  check_near(receiver.sampler_offset_mv(2, 0), 20, 0, "data even offset read back");
  check_near(receiver.sampler_offset_mv(2, 1), -20, 0, "data odd offset read back");
  check_near(receiver.sampler_offset_mv(2, 2), 0, 0, "edge even keeps its drawn offset");
  check_near(receiver.sampler_offset_mv(1, 0), 0, 0, "another lane keeps its drawn offset");
  uint8_t data = 0, edge = 0;
  for (int n = 0; n <= receiver.latency_bytes(); ++n) receiver.byte(2, codes, 0x00, &data, &edge);
  check(data == 0xAA, "even offset raised and odd lowered give 0xAA, got " + std::to_string(data));
  // the trim acts on the set offset: bit 4 lowers the threshold, each step by the trim step
  const double step = p.sampler_trim_step_mv;
  check_near(receiver.threshold_mv(2, 0, 16 + 15), 20 - 15 * step, 1e-12, "even threshold 15 steps down");
  check_near(receiver.threshold_mv(2, 0, 3), 20 + 3 * step, 1e-12, "even threshold 3 steps up");
  check_near(receiver.threshold_mv(2, 1, 16 + 2), -20 - 2 * step, 1e-12, "odd threshold 2 steps down");
  check_near(receiver.threshold_mv(2, 2, 0), 0, 0, "edge even untrimmed at its drawn offset");
  // 15 steps down take the even threshold to -30 mV
  codes.sampler_trim[0] = 16 + 15;
  receiver.byte(2, codes, 0x00, &data, &edge);
  check(data == 0xFF, "even sampler trimmed past its set offset reads one, got " + std::to_string(data));
  check_throws([&] { receiver.set_sampler_offset(4, 0, 0); }, "sampler offset on lane 4");
  check_throws([&] { receiver.set_sampler_offset(0, 4, 0); }, "sampler 4");
  check_throws([&] { receiver.set_sampler_offset(0, 0, std::nan("")); }, "sampler offset that is not a number");
}

// A clock shift moves both taps of every lane by itself, later for a positive shift, and the error
// follows it with its sign.
void test_clock_shift() {
  const auto p = ermin::parse_parameters(example);
  ermin::Receiver receiver(p, {0.0, 18.0, -25.0, 30.0}, 7);
  const auto codes = codes_at(500, 250);
  const double data = receiver.sampling_time_s(3, codes, false, true);
  const double edge = receiver.sampling_time_s(0, codes, true, false);
  const auto centred = codes_at(centred_code(receiver, 2), 0);
  const double error = receiver.sampling_error_ui(2, centred);
  receiver.set_clock_shift_ps(-25);
  check_near(1e12 * (receiver.sampling_time_s(3, codes, false, true) - data), -25, 1e-6, "data odd 25 ps earlier");
  check_near(1e12 * (receiver.sampling_time_s(0, codes, true, false) - edge), -25, 1e-6, "edge even 25 ps earlier");
  check_near(receiver.sampling_error_ui(2, centred) - error, -0.2, 1e-6, "error 0.2 UI earlier");
  receiver.set_clock_shift_ps(10);
  check_near(1e12 * (receiver.sampling_time_s(3, codes, false, true) - data), 10, 1e-6, "data odd 10 ps later");
  check_near(receiver.clock_shift_ps(), 10, 0, "shift read back");
  check_throws([&] { receiver.set_clock_shift_ps(std::nan("")); }, "clock shift that is not a number");
}

// A fixed count of bytes through every lane. The time a lane-byte is printed, not judged; the count of
// sampling-instant updates is judged, as the instants are worked out again only when codes or settings move.
void test_timing() {
  const auto p = ermin::parse_parameters(example);
  ermin::Receiver receiver(p, {0.0, 18.0, -25.0, 30.0}, 11);
  const auto pattern = ermin::prbs7(127 * 8);
  const int bytes = 25000;
  std::array<ermin::LaneCodes, ermin::lanes> codes;
  for (int lane = 0; lane < ermin::lanes; ++lane) codes[lane] = codes_at(centred_code(receiver, lane), 0);
  unsigned checksum = 0;
  auto run = [&](int count) {
    for (int n = 0; n < count; ++n)
      for (int lane = 0; lane < ermin::lanes; ++lane) {
        uint8_t sent = 0, data = 0, edge = 0;
        for (int bit = 0; bit < 8; ++bit) sent |= pattern[(8 * n + bit) % pattern.size()] << bit;
        receiver.byte(lane, codes[lane], sent, &data, &edge);
        checksum += data + 3u * edge;
      }
  };
  const std::clock_t start = std::clock();
  run(bytes);
  const double seconds = double(std::clock() - start) / CLOCKS_PER_SEC;
  std::printf("byte_cpu_us_per_lane_byte = %.3f over %d lane-bytes (checksum %u)\n",
              1e6 * seconds / (bytes * ermin::lanes), bytes * ermin::lanes, checksum);
  check(receiver.instant_updates() == ermin::lanes, "one instant update a lane for fixed codes, got " +
                                                      std::to_string(receiver.instant_updates()));
  receiver.set_conditions({p.vdd_v, p.temperature_c});
  run(10);
  check(receiver.instant_updates() == ermin::lanes, "unchanged conditions update nothing");
  receiver.set_conditions({0.72, 40});
  run(10);
  check(receiver.instant_updates() == 2 * ermin::lanes, "new conditions update every lane once");
  receiver.set_phase_skew(2, 3, 1);
  codes[1].coded += 1;
  run(10);
  check(receiver.instant_updates() == 2 * ermin::lanes + 2, "a phase skew and a code update their own lanes");
  receiver.set_clock_shift_ps(-3);
  run(10);
  check(receiver.instant_updates() == 3 * ermin::lanes + 2, "a clock shift updates every lane once");
}

void test_file(const std::string& path) {
  const auto p = ermin::load_parameters(path);
  const ermin::Receiver receiver(p, {0.0, 18.0, -25.0, 30.0}, 1);
  std::printf("eye_height_mv = %.2f\n", receiver.eye_height_mv());
}

}  // namespace

int main(int argc, char** argv) {
  try {
    test_channel();
    test_parameters();
    test_prbs_and_eye();
    test_link();
    test_receiver();
    test_input_sum();
    test_undriven();
    test_phase_skew();
    test_sampler_offset();
    test_clock_shift();
    test_timing();
    if (argc > 1) test_file(argv[1]);
  } catch (const std::exception& error) {
    std::printf("FAIL unexpected exception: %s\n", error.what());
    return 1;
  }
  std::printf("%s\n", failures ? "model tests failed" : "model tests passed");
  return failures ? 1 : 0;
}
