// Prints the model's figures for a parameter file, as "name = value" lines
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "ermin_model.h"

namespace {

constexpr long long bits_per_lane = 1 << 18;
constexpr uint64_t seed = 1;

ermin::LaneCodes codes_at(int coded, int deskew) {
  return {coded, 0, deskew, ermin::deskew_mid, {16, 16, 16, 16}, {0, 0, 0, 0}, false};
}

// One data code for every lane, centred on lane 0, then for each lane the odd data trim and the
// deskew that together bring its worse data phase nearest the eye centre
std::array<ermin::LaneCodes, ermin::lanes> centred_codes(const ermin::Receiver& receiver) {
  int coded = 0;
  for (int code = 0; code <= 1023; ++code)
    if (std::abs(receiver.sampling_error_ui(0, codes_at(code, ermin::deskew_mid))) <
        std::abs(receiver.sampling_error_ui(0, codes_at(coded, ermin::deskew_mid))))
      coded = code;
  std::array<ermin::LaneCodes, ermin::lanes> codes;
  for (int lane = 0; lane < ermin::lanes; ++lane) {
    auto error = [&](const ermin::LaneCodes& trial) { return std::abs(receiver.sampling_error_ui(lane, trial)); };
    auto best = codes_at(coded, ermin::deskew_mid);
    for (int trim = 0; trim <= 31; ++trim)
      for (int deskew = 0; deskew <= 63; ++deskew) {
        auto trial = codes_at(coded, deskew);
        trial.phase_trim[1] = trim;
        if (error(trial) < error(best)) best = trial;
      }
    codes[lane] = best;
  }
  return codes;
}

// PRBS7 through every lane, errors counted at the bit offset that fits best
long long count_errors(ermin::Receiver& receiver, const std::array<ermin::LaneCodes, ermin::lanes>& codes, int lane) {
  const auto pattern = ermin::prbs7(127 * 8);
  std::vector<int> received;
  const long long bytes = bits_per_lane / 8 + receiver.latency_bytes() + 1;
  for (long long n = 0; n < bytes; ++n) {
    uint8_t sent = 0, data = 0, edge = 0;
    for (int bit = 0; bit < 8; ++bit) sent |= pattern[(8 * n + bit) % pattern.size()] << bit;
    receiver.byte(lane, codes[lane], sent, &data, &edge);
    for (int bit = 0; bit < 8; ++bit) received.push_back((data >> bit) & 1);
  }
  long long best = -1;
  for (int offset = 0; offset < 8 * (receiver.latency_bytes() + 1); ++offset) {
    long long errors = 0;
    for (long long k = 0; k < bits_per_lane; ++k)
      errors += received[offset + k] != pattern[k % pattern.size()];
    if (best < 0 || errors < best) best = errors;
  }
  return best;
}

// bits as 0 and 1 characters, white space ignored
std::vector<int> read_bits(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read bits from " + path);
  std::vector<int> bits;
  char c;
  while (file.get(c)) {
    if (c == '0' || c == '1') bits.push_back(c - '0');
    else if (!std::isspace(static_cast<unsigned char>(c)))
      throw std::runtime_error(path + " holds a character other than 0, 1 and white space");
  }
  if (bits.empty()) throw std::runtime_error(path + " holds no bits");
  return bits;
}

// Differential sampler input for the bits, without noise or jitter. Bit k lies between k UI and
// (k + 1) UI at the transmitter, with the bench transmitter's linear edges centred on the bit
// boundaries. The line rests at the first bit's level before it and at the last bit's after it, and
// the run goes on for the span of the pulse response after the last bit.
void write_wave(const ermin::Parameters& parameters, const ermin::Link& link, const std::string& bits_path,
                const std::string& out_path, int per_ui) {
  if (per_ui < 8 || per_ui > 1024) throw std::invalid_argument("--per-ui must lie between 8 and 1024");
  const auto bits = read_bits(bits_path);
  const double unit_interval = 1.0 / parameters.bitrate;
  const double step = unit_interval / per_ui;
  const double edge = parameters.transmitter_edge_ps * 1e-12;
  const double swing = parameters.transmitter_swing_v;
  if (!(edge < unit_interval)) throw std::invalid_argument("transmitter edges as long as a bit overlap");
  auto level = [&](std::size_t k) { return bits[std::min(k, bits.size() - 1)] ? swing : -swing; };

  const double span = link.pulse_start_s() + link.pulse().size() * link.step_s();
  const int taps = static_cast<int>(std::ceil(span / step));
  const std::size_t count = bits.size() * per_ui + taps;
  std::vector<double> wave(count);
  for (std::size_t n = 0; n < count; ++n) {
    const double time = n * step;
    const std::size_t nearest = static_cast<std::size_t>(std::llround(time / unit_interval));
    const double from_boundary = time - nearest * unit_interval;
    double value = level(static_cast<std::size_t>(time / unit_interval));
    if (nearest >= 1 && std::abs(from_boundary) < edge / 2) {
      const double share = from_boundary / edge + 0.5;
      value = level(nearest - 1) * (1 - share) + level(nearest) * share;
    }
    wave[n] = value - level(0);
  }
  // The filter starts from rest, so the first level goes through at the DC gain.
  const double resting = level(0) * std::real(link.response(0.0));
  const auto out = ermin::Link::filter(link.impulse_response(step, taps), wave);

  std::FILE* file = std::fopen(out_path.c_str(), "w");
  if (!file) throw std::runtime_error("cannot write " + out_path);
  std::fprintf(file, "time v(model)\n");
  for (std::size_t n = 0; n < count; ++n) std::fprintf(file, "%.9e %.9e\n", n * step, resting + out[n]);
  if (std::fclose(file) != 0) throw std::runtime_error("cannot write " + out_path);
}

// the model's own response to one bit of the transmitter's swing from rest, at its own step
void write_pulse(const ermin::Parameters& parameters, const ermin::Link& link, const std::string& out_path) {
  std::FILE* file = std::fopen(out_path.c_str(), "w");
  if (!file) throw std::runtime_error("cannot write " + out_path);
  std::fprintf(file, "time v(pulse)\n");
  for (std::size_t n = 0; n < link.pulse().size(); ++n)
    std::fprintf(file, "%.9e %.9e\n", link.pulse_start_s() + n * link.step_s(),
                 parameters.transmitter_swing_v * link.pulse()[n]);
  if (std::fclose(file) != 0) throw std::runtime_error("cannot write " + out_path);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: ermin_eye PARAMETERS [--errors] [--per-ui N] [--wave BITS OUT] [--pulse OUT] [FREQUENCY_HZ ...]\n");
    return 2;
  }
  try {
    const auto parameters = ermin::load_parameters(argv[1]);
    ermin::Receiver receiver(parameters, {0.0, 18.0, -25.0, 30.0}, seed);
    const ermin::Link link(parameters);
    std::printf("eye_height_mv = %.3f\n", receiver.eye_height_mv());
    std::printf("eye_centre_ps = %.3f\n", receiver.eye_centre_s() * 1e12);
    std::printf("clock_delay_ps = %.3f\n", link.clock_delay_s() * 1e12);
    std::printf("pulse_peak_mv = %.3f\n", 1e3 * parameters.transmitter_swing_v *
                                              *std::max_element(link.pulse().begin(), link.pulse().end()));
    std::printf("latency_bytes = %d\n", receiver.latency_bytes());
    int per_ui = 64;
    for (int k = 2; k < argc; ++k) {
      if (std::string(argv[k]) == "--per-ui") {
        if (k + 1 >= argc) throw std::invalid_argument("--per-ui needs a count");
        per_ui = std::atoi(argv[++k]);
        continue;
      }
      if (std::string(argv[k]) == "--pulse") {
        if (k + 1 >= argc) throw std::invalid_argument("--pulse needs an output file");
        write_pulse(parameters, link, argv[++k]);
        continue;
      }
      if (std::string(argv[k]) == "--wave") {
        if (k + 2 >= argc) throw std::invalid_argument("--wave needs a bits file and an output file");
        write_wave(parameters, link, argv[k + 1], argv[k + 2], per_ui);
        std::printf("wave_steps_per_ui = %d\n", per_ui);
        k += 2;
        continue;
      }
      if (std::string(argv[k]) == "--errors") {
        const auto codes = centred_codes(receiver);
        long long errors = 0;
        std::printf("centred_coded = %d\n", codes[0].coded);
        for (int lane = 0; lane < ermin::lanes; ++lane) {
          std::printf("deskew_lane%d = %d\n", lane, codes[lane].deskew_data);
          std::printf("odd_data_trim_lane%d = %d\n", lane, codes[lane].phase_trim[1]);
          std::printf("data_phase_skew_ps_lane%d = %.2f\n", lane, receiver.phase_skew_ps(lane, false));
          std::printf("sampling_error_ui_lane%d = %.4f\n", lane, receiver.sampling_error_ui(lane, codes[lane]));
          errors += count_errors(receiver, codes, lane);
        }
        std::printf("model_bits_decided = %lld\n", receiver.bits());
        std::printf("model_bits_compared = %lld\n", ermin::lanes * bits_per_lane);
        std::printf("model_errors = %lld\n", errors);
        std::printf("model_jitter_ps = %.3g\n", parameters.jitter_ps);
        std::printf("model_noise_mv = %.3g\n", parameters.sampler_noise_mv);
        continue;
      }
      const double frequency = std::atof(argv[k]);
      std::printf("loss_db_at_%.0fmhz = %.5f\n", frequency / 1e6, ermin::channel_loss_db(frequency));
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "ermin_eye: %s\n", error.what());
    return 1;
  }
  return 0;
}
