// Sampling part: clock path timing, four samplers a lane and the DESER byte order
#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "ermin_model.h"

namespace ermin {

namespace {

constexpr int trim_magnitude_bits = 4;
constexpr double resolve_reference_mv = 30.0;
constexpr int chunk_bits = 8;
constexpr int patterns = 1 << chunk_bits;

enum Sampler { data_even = 0, data_odd = 1, edge_even = 2, edge_odd = 3 };

double wrap(double value, double period) {
  value = std::fmod(value, period);
  if (value >= period / 2) value -= period;
  if (value < -period / 2) value += period;
  return value;
}

void check_codes(const LaneCodes& codes) {
  if (codes.coded < 0 || codes.coded > 1023) throw std::out_of_range("coded outside 0 to 1023");
  if (codes.codee < 0 || codes.codee > 511) throw std::out_of_range("codee outside 0 to 511");
  if (codes.deskew_data < 0 || codes.deskew_data > 63 || codes.deskew_edge < 0 || codes.deskew_edge > 63)
    throw std::out_of_range("deskew code outside 0 to 63");
  for (int k = 0; k < 4; ++k) {
    if (codes.phase_trim[k] < 0 || codes.phase_trim[k] > 31) throw std::out_of_range("phase trim outside 0 to 31");
    if (codes.sampler_trim[k] < 0 || codes.sampler_trim[k] > 31) throw std::out_of_range("sampler trim outside 0 to 31");
  }
}

}  // namespace

std::vector<int> prbs7(int count, int seed) {
  int state = seed & 0x7F;
  if (state == 0) throw std::invalid_argument("PRBS7 seed must be non-zero");
  std::vector<int> bits(count);
  for (auto& bit : bits) {
    bit = ((state >> 6) ^ (state >> 5)) & 1;
    state = ((state << 1) | bit) & 0x7F;
  }
  return bits;
}

double Eye::best() const { return *std::max_element(height.begin(), height.end()); }

Eye prbs7_eye(const std::vector<double>& pulse, int per_ui, double swing) {
  const auto bits = prbs7(127);
  const int size = static_cast<int>(pulse.size());
  const int peak = static_cast<int>(std::max_element(pulse.begin(), pulse.end()) - pulse.begin());
  Eye eye;
  eye.first_index = peak - per_ui / 2;
  for (int s = 0; s < per_ui; ++s) {
    const int index = eye.first_index + s;
    double lowest_one = 1e300, highest_zero = -1e300;
    for (int n = 0; n < 127; ++n) {
      double value = 0;
      // bit n - m contributes through pulse sample index + m UI
      for (int m = -(index / per_ui); index + m * per_ui < size; ++m) {
        const int bit = bits[((n - m) % 127 + 127) % 127];
        value += (bit ? swing : -swing) * pulse[index + m * per_ui];
      }
      if (bits[n]) lowest_one = std::min(lowest_one, value);
      else highest_zero = std::max(highest_zero, value);
    }
    eye.height.push_back(lowest_one - highest_zero);
  }

  // centre between the interpolated edges of the open part around the best phase
  const int best = static_cast<int>(std::max_element(eye.height.begin(), eye.height.end()) - eye.height.begin());
  if (eye.height[best] <= 0) throw std::runtime_error("the eye at the sampler input is closed");
  double left = 0, right = per_ui - 1;
  for (int s = best; s > 0; --s)
    if (eye.height[s - 1] <= 0) {
      left = s - eye.height[s] / (eye.height[s] - eye.height[s - 1]);
      break;
    }
  for (int s = best; s < per_ui - 1; ++s)
    if (eye.height[s + 1] <= 0) {
      right = s + eye.height[s] / (eye.height[s] - eye.height[s + 1]);
      break;
    }
  eye.centre_index = eye.first_index + (left + right) / 2;
  return eye;
}

Receiver::Receiver(const Parameters& parameters, std::array<double, lanes> lane_skew_ps, uint64_t seed)
    : parameters_(parameters),
      link_(parameters),
      conditions_{parameters.vdd_v, parameters.temperature_c},
      unit_interval_(1.0 / parameters.bitrate) {
  const Eye eye = prbs7_eye(link_.pulse(), samples_per_ui, parameters.transmitter_swing_v);
  eye_height_ = eye.best();
  eye_centre_ = link_.pulse_start_s() + eye.centre_index * link_.step_s();

  // mismatch drawn once a lane, the data and edge pairs independently
  std::mt19937_64 mismatch(seed);
  std::normal_distribution<double> normal(0.0, 1.0);
  for (int lane = 0; lane < lanes; ++lane) {
    lane_skew_[lane] = lane_skew_ps[lane] * 1e-12;
    data_skew_ps_[lane] = parameters.phase_skew_sigma_ps * normal(mismatch);
    edge_skew_ps_[lane] = parameters.phase_skew_sigma_ps * normal(mismatch);
    for (auto& offset : offset_mv_[lane]) offset = parameters.sampler_offset_sigma_mv * normal(mismatch);
    random_[lane].seed(seed ^ (0x9E3779B97F4A7C15ull * (lane + 1)));
    bytes_in_[lane] = 0;
    first_byte_[lane] = 0;
    last_undriven_[lane] = -1;
  }
  build_bit_sums();

  // The resolve time t_30mV + tau ln(30 mV / |v|) passes one UI below this overdrive.
  const double regeneration = parameters.sampler_regeneration_ps;
  const double spare_ps = unit_interval_ * 1e12 - parameters.sampler_resolve_ps;
  coin_below_mv_ = regeneration > 0 ? resolve_reference_mv * std::exp(-spare_ps / regeneration)
                                    : (spare_ps < 0 ? std::numeric_limits<double>::infinity() : 0.0);
  if (!(coin_below_mv_ > 0)) coin_below_mv_ = std::numeric_limits<double>::min();

  // Bytes leave a whole number of byte periods after their bits were sent, enough for the latest
  // clock at the longest codes with a 20 % margin on the path.
  const double latest = 1.2 * (link_.clock_delay_s() + 1e-12 * (std::max(parameters.clock_data_ps, parameters.clock_edge_ps) +
                                std::max(parameters.line_data.at(parameters.line_data.last()),
                                         parameters.line_edge.at(parameters.line_edge.last())) +
                                parameters.deskew.at(parameters.deskew.last()) + parameters.sampler_aperture_ps +
                                std::abs(parameters.phase_trim_even_step_ps) * 32 + std::abs(parameters.phase_trim_odd_step_ps) * 32 +
                                6 * parameters.phase_skew_sigma_ps)) +
                        unit_interval_;
  const double *lowest = std::min_element(lane_skew_ps.begin(), lane_skew_ps.end());
  const double reach = latest - (*lowest * 1e-12) - link_.pulse_start_s();
  latency_ = static_cast<int>(std::ceil(reach / unit_interval_ / 8.0)) + 1;
}

void Receiver::set_conditions(const Conditions& conditions) {
  if (conditions.vdd == conditions_.vdd && conditions.temperature == conditions_.temperature) return;
  if (!parameters_.drift_coefficients)
    throw std::invalid_argument("the parameters carry no supply and temperature coefficients, so the conditions cannot move");
  conditions_ = conditions;
  ++generation_;
}

void Receiver::set_phase_skew(int lane, double data_ps, double edge_ps) {
  if (lane < 0 || lane >= lanes) throw std::out_of_range("lane outside 0 to 3");
  const double limit_ps = unit_interval_ * 1e12;
  if (!(std::abs(data_ps) <= limit_ps) || !(std::abs(edge_ps) <= limit_ps))
    throw std::out_of_range("phase skew beyond one UI");
  data_skew_ps_[lane] = data_ps;
  edge_skew_ps_[lane] = edge_ps;
  instants_[lane].valid = false;
}

void Receiver::set_sampler_offset(int lane, int sampler, double offset_mv) {
  if (lane < 0 || lane >= lanes) throw std::out_of_range("lane outside 0 to 3");
  if (sampler < data_even || sampler > edge_odd) throw std::out_of_range("sampler outside 0 to 3");
  if (!std::isfinite(offset_mv)) throw std::invalid_argument("sampler offset that is not a number");
  offset_mv_[lane][sampler] = offset_mv;
}

void Receiver::set_clock_shift_ps(double shift_ps) {
  if (!std::isfinite(shift_ps)) throw std::invalid_argument("clock shift that is not a number");
  if (shift_ps == clock_shift_ps_) return;
  clock_shift_ps_ = shift_ps;
  ++generation_;
}

double Receiver::clock_path_s(double fixed_ps, const CodeTable& line, int code, int deskew_code) const {
  const double dv = conditions_.vdd - parameters_.vdd_v;
  const double dt = conditions_.temperature - parameters_.temperature_c;
  const double path = fixed_ps * (1 + parameters_.path_per_v * dv + parameters_.path_per_c * dt);
  const double range = (line.at(code) + parameters_.deskew.at(deskew_code) - parameters_.deskew.at(deskew_mid)) *
                       (1 + parameters_.range_per_v * dv + parameters_.range_per_c * dt);
  return (path + range + clock_shift_ps_) * 1e-12;
}

// Instant at which sample j takes its input, against the start of transmitted bit j. The clock is
// sent rising at the centre of even bits, so ckd for sample j follows the transmitted clock edge
// at (j + 1/2) UI through the channel and the clock path.
double Receiver::sampling_time_s(int lane, const LaneCodes& codes, bool edge, bool odd) const {
  const auto& p = parameters_;
  double path = edge ? clock_path_s(p.clock_edge_ps, p.line_edge, codes.codee, codes.deskew_edge)
                     : clock_path_s(p.clock_data_ps, p.line_data, codes.coded, codes.deskew_data);
  const int sampler = (edge ? 2 : 0) + (odd ? 1 : 0);
  const double trim_step = odd ? p.phase_trim_odd_step_ps : p.phase_trim_even_step_ps;
  double shift_ps = trim_step * (codes.phase_trim[sampler] - phase_trim_mid);
  const double skew = edge ? edge_skew_ps_[lane] : data_skew_ps_[lane];
  shift_ps += odd ? skew / 2 + (edge ? p.clock_spacing_edge_ps : p.clock_spacing_data_ps) : -skew / 2;
  return 0.5 * unit_interval_ + link_.clock_delay_s() + path + (shift_ps + p.sampler_aperture_ps) * 1e-12;
}

// Bit patterns index the tables with their oldest bit as bit 0, so chunk c at phase p holds, for bit
// r of the pattern, the taps at pulse[p + 32 m] and pulse[p + 1 + 32 m] with m = 8 c + 7 - r UI
// behind the newest bit. A tap whose lower sample is the pulse's last is left out, as it has no upper one.
void Receiver::build_bit_sums() {
  const auto& pulse = link_.pulse();
  const long long last = static_cast<long long>(pulse.size()) - 1;
  constexpr int span = samples_per_ui * chunk_bits;
  chunks_ = static_cast<int>((last + span - 1) / span);
  bit_sums_.assign(static_cast<std::size_t>(samples_per_ui) * chunks_ * patterns, {0.0, 0.0});
  for (int phase = 0; phase < samples_per_ui; ++phase)
    for (int chunk = 0; chunk < chunks_; ++chunk) {
      double lower[chunk_bits], upper[chunk_bits];
      for (int r = 0; r < chunk_bits; ++r) {
        const long long index = phase + static_cast<long long>(samples_per_ui) * (chunk_bits * chunk + chunk_bits - 1 - r);
        lower[r] = index < last ? pulse[index] : 0.0;
        upper[r] = index < last ? pulse[index + 1] : 0.0;
      }
      auto* sums = &bit_sums_[(static_cast<std::size_t>(phase) * chunks_ + chunk) * patterns];
      for (int pattern = 0; pattern < patterns; ++pattern) {
        double low = 0, high = 0;
        for (int r = chunk_bits - 1; r >= 0; --r) {
          const double level = (pattern >> r) & 1 ? 1.0 : -1.0;
          low += level * lower[r];
          high += level * upper[r];
        }
        sums[pattern] = {low, high};
      }
    }
}

// chunk_bits sent bits from bit number first on, the earliest as bit 0; bits never sent read as zero
unsigned Receiver::bits_from(int lane, const std::vector<uint8_t>& history, long long first) const {
  const long long byte = (first >= 0 ? first : first - 7) / 8;
  const int shift = static_cast<int>(first - 8 * byte);
  const long long at = byte - first_byte_[lane];
  const long long size = static_cast<long long>(history.size());
  const unsigned low = at >= 0 && at < size ? history[at] : 0u;
  const unsigned high = at + 1 >= 0 && at + 1 < size ? history[at + 1] : 0u;
  return ((low | (high << 8)) >> shift) & (patterns - 1);
}

// tap sums at a sample phase and the next, for the chunks back from bit number first
std::array<double, 2> Receiver::tap_sums(int lane, const std::vector<uint8_t>& history, long long first, int phase) const {
  const auto* sums = &bit_sums_[static_cast<std::size_t>(phase) * chunks_ * patterns];
  double low = 0, high = 0;
  const long long oldest = first - chunk_bits * (chunks_ - 1) - 8 * first_byte_[lane];
  if (oldest >= 0 && (first - 8 * first_byte_[lane]) / 8 + 1 < static_cast<long long>(history.size())) {
    // every chunk lies in the stored bytes
    long long bit = first - 8 * first_byte_[lane];
    for (int chunk = 0; chunk < chunks_; ++chunk, sums += patterns, bit -= chunk_bits) {
      const uint8_t* stored = history.data() + (bit >> 3);
      const auto& pair = sums[((stored[0] | (stored[1] << 8)) >> (bit & 7)) & (patterns - 1)];
      low += pair[0];
      high += pair[1];
    }
  } else {
    for (int chunk = 0; chunk < chunks_; ++chunk, sums += patterns) {
      const auto& pair = sums[bits_from(lane, history, first - chunk_bits * chunk)];
      low += pair[0];
      high += pair[1];
    }
  }
  return {low, high};
}

double Receiver::input_v(int lane, double time) const {
  if (lane < 0 || lane >= lanes) throw std::out_of_range("lane outside 0 to 3");
  // Bit k sits (t - k UI - start) / step samples into the pulse, so every bit shares one fraction.
  const double position = (time - lane_skew_[lane] - link_.pulse_start_s()) / link_.step_s();
  if (!std::isfinite(position)) throw std::invalid_argument("sampling time is not a number");
  const double whole = std::floor(position);
  const long long sample = static_cast<long long>(whole);
  const long long newest = (sample >= 0 ? sample : sample - samples_per_ui + 1) / samples_per_ui;
  if (newest >= bytes_in_[lane] * 8) throw std::logic_error("sample needs a bit not yet sent");
  const double share = position - whole;
  const int phase = static_cast<int>(sample - newest * samples_per_ui);

  const long long first = newest - chunk_bits + 1;
  auto sums = tap_sums(lane, sent_[lane], first, phase);
  // An undriven bit sits midway between one and zero, so its taps are the mean of both sums.
  const long long oldest = first - chunk_bits * (chunks_ - 1);
  if (last_undriven_[lane] >= (oldest >= 0 ? oldest : oldest - 7) / 8) {
    const auto raised = tap_sums(lane, raised_[lane], first, phase);
    sums = {(sums[0] + raised[0]) / 2, (sums[1] + raised[1]) / 2};
  }
  return (sums[0] * (1 - share) + sums[1] * share) * parameters_.transmitter_swing_v;
}

double Receiver::threshold_mv(int lane, int sampler, int trim) const {
  const int magnitude = trim & ((1 << trim_magnitude_bits) - 1);
  const bool lowers = (trim >> trim_magnitude_bits) & 1;
  return offset_mv_[lane][sampler] + parameters_.sampler_trim_step_mv * (lowers ? -magnitude : magnitude);
}

bool Receiver::decide(int lane, int sampler, const LaneCodes& codes, double time) {
  const auto& p = parameters_;
  auto& random = random_[lane];
  std::normal_distribution<double> normal(0.0, 1.0);
  time += p.jitter_ps * 1e-12 * normal(random);
  const double input_mv = codes.cal ? 0.0 : 1e3 * input_v(lane, time);

  const double overdrive_mv = input_mv + p.sampler_noise_mv * normal(random) - threshold_mv(lane, sampler, codes.sampler_trim[sampler]);

  // A decision that would resolve later than one UI is a coin toss, as the first DESER stage takes it then.
  if (!(std::abs(overdrive_mv) >= coin_below_mv_)) return std::uniform_int_distribution<int>(0, 1)(random) == 1;
  return overdrive_mv > 0;
}

const Receiver::Instants& Receiver::instants(int lane, const LaneCodes& codes) {
  auto& cached = instants_[lane];
  const bool same = cached.valid && cached.generation == generation_ && cached.coded == codes.coded &&
                    cached.codee == codes.codee && cached.deskew_data == codes.deskew_data &&
                    cached.deskew_edge == codes.deskew_edge &&
                    std::equal(codes.phase_trim, codes.phase_trim + 4, cached.phase_trim);
  if (same) return cached;
  cached.valid = true;
  cached.generation = generation_;
  cached.coded = codes.coded;
  cached.codee = codes.codee;
  cached.deskew_data = codes.deskew_data;
  cached.deskew_edge = codes.deskew_edge;
  std::copy(codes.phase_trim, codes.phase_trim + 4, cached.phase_trim);
  for (int sampler = 0; sampler < 4; ++sampler)
    cached.time_s[sampler] = sampling_time_s(lane, codes, sampler >= edge_even, sampler % 2 == 1);
  ++instant_updates_;
  return cached;
}

void Receiver::byte(int lane, const LaneCodes& codes, uint8_t sent, uint8_t* data, uint8_t* edge, uint8_t undriven) {
  if (lane < 0 || lane >= lanes) throw std::out_of_range("lane outside 0 to 3");
  check_codes(codes);
  auto& history = sent_[lane];
  auto& raised = raised_[lane];
  history.push_back(sent & ~undriven);
  raised.push_back(sent | undriven);
  if (undriven) last_undriven_[lane] = bytes_in_[lane];
  ++bytes_in_[lane];

  const double span = link_.step_s() * link_.pulse().size() + 64 * unit_interval_;
  const std::size_t keep = static_cast<std::size_t>(span / unit_interval_ / 8) + latency_ + 2;
  if (history.size() > 2 * keep) {
    first_byte_[lane] += static_cast<long long>(history.size() - keep);
    history.erase(history.begin(), history.end() - keep);
    raised.erase(raised.begin(), raised.end() - keep);
  }

  const auto& at = instants(lane, codes);
  const long long out_byte = bytes_in_[lane] - 1 - latency_;
  uint8_t d = 0, e = 0;
  for (int bit = 0; bit < 8; ++bit) {
    const long long j = out_byte * 8 + bit;
    const bool odd = bit % 2 == 1;
    const double base = j * unit_interval_;
    if (decide(lane, odd ? data_odd : data_even, codes, base + at.time_s[odd ? data_odd : data_even])) d |= 1 << bit;
    if (decide(lane, odd ? edge_odd : edge_even, codes, base + at.time_s[odd ? edge_odd : edge_even])) e |= 1 << bit;
  }
  bits_ += 8;
  *data = d;
  *edge = e;
}

double Receiver::sampling_error_ui(int lane, const LaneCodes& codes) const {
  check_codes(codes);
  double worst = 0;
  for (bool odd : {false, true}) {
    const double offset = sampling_time_s(lane, codes, false, odd) - lane_skew_[lane] - eye_centre_;
    const double error = wrap(offset / unit_interval_, 1.0);
    if (std::abs(error) > std::abs(worst)) worst = error;
  }
  return worst;
}

double Receiver::eye_height_mv() const { return eye_height_ * 1e3; }

}  // namespace ermin
