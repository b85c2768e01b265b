// ERMIN receive-path model: channel and CTLE (Link), clock path, samplers and DESERs (Receiver)
#pragma once

#include <array>
#include <complex>
#include <cstdint>
#include <map>
#include <random>
#include <string>
#include <vector>

namespace ermin {

using Complex = std::complex<double>;

// Delay against code, interpolated between the characterised codes
struct CodeTable {
  std::map<int, double> delay_ps;
  double at(double code) const;
  int first() const { return delay_ps.begin()->first; }
  int last() const { return delay_ps.rbegin()->first; }
};

struct Parameters {
  double bitrate = 0;
  double vdd_v = 0;
  double temperature_c = 0;

  // bench transmitter
  double transmitter_swing_v = 0;
  double transmitter_edge_ps = 0;
  double transmitter_source_ohm = 0;

  // receiver input and CTLE
  double receiver_resistance_ohm = 0;
  double receiver_capacitance_ff = 0;
  double ctle_gain = 0;
  std::vector<double> ctle_zeros_hz;
  std::vector<double> ctle_poles_hz;

  // samplers
  double sampler_aperture_ps = 0;
  double sampler_trim_step_mv = 0;
  double sampler_offset_sigma_mv = 0;
  double sampler_noise_mv = 0;
  double sampler_resolve_ps = 0;
  double sampler_regeneration_ps = 0;
  double sampler_input_ff = 0;
  double jitter_ps = 0;

  // clock path, from the clock pad crossing to ckd and cke at code 0, deskew mid and trims mid
  double clock_data_ps = 0;
  double clock_edge_ps = 0;
  double clock_spacing_data_ps = 0;
  double clock_spacing_edge_ps = 0;
  CodeTable line_data;
  CodeTable line_edge;
  CodeTable deskew;
  double phase_trim_even_step_ps = 0;
  double phase_trim_odd_step_ps = 0;
  double phase_skew_sigma_ps = 0;

  // fractional change of the clock path and of the code range, per volt and per degree
  double path_per_v = 0;
  double path_per_c = 0;
  double range_per_v = 0;
  double range_per_c = 0;
  // A file without the four coefficients holds a model whose supply and temperature cannot move.
  bool drift_coefficients = false;
};

Parameters load_parameters(const std::string& path);
Parameters parse_parameters(const std::string& text, const std::string& origin = "parameters");

// channel from its RLGC equations, line alone between 50 ohm ports
double channel_loss_db(double frequency);

class Link {
 public:
  explicit Link(const Parameters&);

  // open-circuit transmitter voltage to the differential pad voltage at the receiver
  Complex channel(double frequency) const;
  Complex ctle(double frequency) const;
  Complex response(double frequency) const { return channel(frequency) * ctle(frequency); }

  // sampler-input response to one bit of unit open-circuit swing sent from t = 0
  double step_s() const { return step_; }
  double pulse_start_s() const { return pulse_start_; }
  const std::vector<double>& pulse() const { return pulse_; }
  double pulse_at(double time) const;
  // delay from the transmitted clock crossing to the crossing at the pads
  double clock_delay_s() const { return clock_delay_; }

  // waveform at the sample step in, sampler input out
  std::vector<double> impulse_response(double step, int count) const;
  static std::vector<double> filter(const std::vector<double>& impulse, const std::vector<double>& wave);

 private:
  Parameters parameters_;
  double step_ = 0;
  double pulse_start_ = 0;
  double clock_delay_ = 0;
  std::vector<double> pulse_;
};

struct Conditions {
  double vdd;
  double temperature;
};

struct LaneCodes {
  int coded, codee, deskew_data, deskew_edge;
  int phase_trim[4];    // data even, data odd, edge even, edge odd; mid code 16 is nominal
  int sampler_trim[4];  // same order; bit 4 is the sign, set lowers the threshold
  bool cal;
};

constexpr int lanes = 4;
constexpr int samples_per_ui = 32;
constexpr int deskew_mid = 32;
constexpr int phase_trim_mid = 16;

class Receiver {
 public:
  Receiver(const Parameters&, std::array<double, lanes> lane_skew_ps, uint64_t seed);

  void set_conditions(const Conditions&);

  // Replaces the lane's seeded odd-minus-even skew of the data pair and of the edge pair
  void set_phase_skew(int lane, double data_ps, double edge_ps);

  // Replaces one sampler's seeded offset; samplers in the order data even, data odd, edge even, edge odd
  void set_sampler_offset(int lane, int sampler, double offset_mv);

  // Extra delay of the whole clock path, every lane and both taps, for a drift played by a bench
  void set_clock_shift_ps(double shift_ps);
  double clock_shift_ps() const { return clock_shift_ps_; }

  // Eight bits of one lane in, bit 0 first, and the data and edge bytes out as the DESERs deliver
  // them a fixed number of byte periods later. Bits d0, d2, d4 and d6 come from the even sampler on ckd.
  // Bits set in undriven carry no HS drive, so the pads hold a differential zero for them (LP-00).
  void byte(int lane, const LaneCodes&, uint8_t sent, uint8_t* data, uint8_t* edge, uint8_t undriven = 0);

  // Signed offset of the worse data phase from the eye centre in UI, without jitter, positive when
  // the sampling instant is late. Of two phases equally far off, the even one is reported.
  double sampling_error_ui(int lane, const LaneCodes&) const;
  double eye_height_mv() const;
  double eye_centre_s() const { return eye_centre_; }
  long long bits() const { return bits_; }
  int latency_bytes() const { return latency_; }
  // times byte() has worked out a lane's four sampling instants again
  long long instant_updates() const { return instant_updates_; }

  // sampler input of a lane at a time against the start of bit 0, from the bits sent so far
  double input_v(int lane, double time) const;

  // sampling instant of sample j against the start of transmitted bit j, without jitter
  double sampling_time_s(int lane, const LaneCodes&, bool edge, bool odd) const;
  double phase_skew_ps(int lane, bool edge) const { return edge ? edge_skew_ps_[lane] : data_skew_ps_[lane]; }
  double sampler_offset_mv(int lane, int sampler) const { return offset_mv_[lane][sampler]; }
  // a sampler's offset moved by its trim code, the threshold that decisions are taken against
  double threshold_mv(int lane, int sampler, int trim) const;

 private:
  // the codes and settings that the four instants of a lane were worked out for
  struct Instants {
    bool valid = false;
    long long generation = 0;
    int coded = 0, codee = 0, deskew_data = 0, deskew_edge = 0;
    int phase_trim[4] = {};
    double time_s[4] = {};
  };

  double clock_path_s(double fixed_ps, const CodeTable& line, int code, int deskew_code) const;
  void build_bit_sums();
  unsigned bits_from(int lane, const std::vector<uint8_t>& history, long long first) const;
  std::array<double, 2> tap_sums(int lane, const std::vector<uint8_t>& history, long long first, int phase) const;
  bool decide(int lane, int sampler, const LaneCodes&, double time);
  const Instants& instants(int lane, const LaneCodes&);

  Parameters parameters_;
  Link link_;
  Conditions conditions_;
  double unit_interval_;
  std::array<double, lanes> lane_skew_;
  std::array<double, lanes> data_skew_ps_;
  std::array<double, lanes> edge_skew_ps_;
  std::array<std::array<double, 4>, lanes> offset_mv_;
  std::array<std::mt19937_64, lanes> random_;
  std::array<std::vector<uint8_t>, lanes> sent_;
  // sent bits with the undriven ones at one, and the newest byte that held an undriven bit
  std::array<std::vector<uint8_t>, lanes> raised_;
  std::array<long long, lanes> last_undriven_;
  std::array<long long, lanes> first_byte_;
  std::array<long long, lanes> bytes_in_;
  std::array<Instants, lanes> instants_;
  long long generation_ = 0;
  double clock_shift_ps_ = 0;
  long long instant_updates_ = 0;
  double coin_below_mv_ = 0;
  // Sums of eight pulse taps for every pattern of eight bits, at each of the 32 sample phases of a
  // UI, with the next sample's taps beside them for the interpolation.
  int chunks_ = 0;
  std::vector<std::array<double, 2>> bit_sums_;
  double eye_centre_ = 0;
  double eye_height_ = 0;
  int latency_ = 0;
  long long bits_ = 0;
};

// PRBS7 eye of a pulse response, one height a sample over the UI centred on the pulse peak
struct Eye {
  int first_index = 0;
  std::vector<double> height;
  double centre_index = 0;
  double best() const;
};
Eye prbs7_eye(const std::vector<double>& pulse, int per_ui, double swing);
std::vector<int> prbs7(int count, int seed = 0x7F);

}  // namespace ermin
