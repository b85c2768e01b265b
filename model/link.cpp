// Channel and CTLE as one linear path from the transmitter to the sampler input
#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "channel.h"
#include "ermin_model.h"

namespace ermin {

namespace {

constexpr double pi = 3.14159265358979323846;
// 1 << 14 wrapped the slow channel tail onto itself at 10 Gb/s and ss_hot (doc/notes/model_transform_window.rst)
constexpr int points = 1 << 15;
constexpr int precursor_ui = 8;
constexpr double tail_floor = 1e-4;

// in-place radix-2 transform, sign -1 forward and +1 inverse, unscaled
void fft(std::vector<Complex>& values, int sign) {
  const std::size_t n = values.size();
  for (std::size_t i = 1, j = 0; i < n; ++i) {
    std::size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(values[i], values[j]);
  }
  for (std::size_t length = 2; length <= n; length <<= 1) {
    const double angle = sign * 2 * pi / static_cast<double>(length);
    const Complex turn(std::cos(angle), std::sin(angle));
    for (std::size_t start = 0; start < n; start += length) {
      Complex w(1.0, 0.0);
      for (std::size_t k = 0; k < length / 2; ++k) {
        const Complex even = values[start + k];
        const Complex odd = values[start + k + length / 2] * w;
        values[start + k] = even + odd;
        values[start + k + length / 2] = even - odd;
        w *= turn;
      }
    }
  }
}

double sinc(double x) { return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x); }

// Time response to one bit of unit open-circuit swing, from the response H(f) on the transform grid
template <typename Response>
std::vector<double> bit_response(Response response, double step, double unit_interval, double edge) {
  const double resolution = 1.0 / (points * step);
  std::vector<Complex> spectrum(points);
  for (int n = 0; n <= points / 2; ++n) {
    const double f = n * resolution;
    const Complex shape = unit_interval * sinc(f * unit_interval) * sinc(f * edge) *
                          std::exp(Complex(0, -pi * f * unit_interval));
    spectrum[n] = response(f) * shape;
    if (n > 0 && n < points / 2) spectrum[points - n] = std::conj(spectrum[n]);
  }
  spectrum[points / 2] = spectrum[points / 2].real();
  fft(spectrum, +1);
  std::vector<double> wave(points);
  for (int i = 0; i < points; ++i) wave[i] = spectrum[i].real() * resolution;
  return wave;
}

}  // namespace

Link::Link(const Parameters& parameters) : parameters_(parameters) {
  const double unit_interval = 1.0 / parameters.bitrate;
  const double edge = parameters.transmitter_edge_ps * 1e-12;
  step_ = unit_interval / samples_per_ui;

  // sampler input, cut to the span that matters
  const auto full = bit_response([this](double f) { return response(f); }, step_, unit_interval, edge);
  const auto peak = std::max_element(full.begin(), full.end(), [](double a, double b) { return std::abs(a) < std::abs(b); });
  const int peak_index = static_cast<int>(peak - full.begin());
  const double floor = tail_floor * std::abs(*peak);
  // The last quarter of the window holds the wrapped start of the response, so the tail ends before it.
  int last = points * 3 / 4;
  while (last > peak_index && std::abs(full[last]) < floor) --last;
  const int first = peak_index - precursor_ui * samples_per_ui;
  if (first < 0) throw std::logic_error("pulse response starts before the transform window");
  if (last >= points * 3 / 4) throw std::logic_error("pulse response tail fills the transform window");
  pulse_.assign(full.begin() + first, full.begin() + last + 1);
  pulse_start_ = first * step_;

  // Delay of the forwarded clock to the pads. The crossing of the alternating pattern is taken
  // near the phase delay at half the bit rate, which fixes the whole number of periods.
  const auto pad = bit_response([this](double f) { return channel(f); }, step_, unit_interval, edge);
  const double clock = parameters.bitrate / 2;
  double unwrapped = 0, previous = 0;
  const double resolution = 1.0 / (points * step_);
  for (int n = 1; n * resolution <= clock; ++n) {
    const double angle = std::arg(channel(n * resolution));
    double change = angle - previous;
    while (change > pi) change -= 2 * pi;
    while (change < -pi) change += 2 * pi;
    unwrapped += change;
    previous = angle;
  }
  const double last_frequency = std::floor(clock / resolution) * resolution;
  const double phase_delay = -unwrapped / (2 * pi * last_frequency);
  const double span = (points - 1) * step_;
  auto alternating = [&](double x) {
    double sum = 0;
    for (int k = static_cast<int>(std::ceil((x - span) / unit_interval)); k <= std::floor(x / unit_interval); ++k) {
      const double index = (x - k * unit_interval) / step_;
      if (index < 0 || index >= points - 1) continue;
      const int i = static_cast<int>(index);
      const double share = index - i;
      sum += ((k % 2 == 0) ? 1.0 : -1.0) * (pad[i] * (1 - share) + pad[i + 1] * share);
    }
    return sum;
  };
  // rising crossings of the pattern, which rises at x = 0 in the transmitter, lie 2 UI apart
  double best = 0, best_distance = 1e9;
  for (double x = unit_interval; x < 40 * unit_interval; x += step_) {
    const double a = alternating(x - step_), b = alternating(x);
    if (a < 0 && b >= 0) {
      const double crossing = x - step_ + step_ * (-a) / (b - a);
      if (std::abs(crossing - phase_delay) < best_distance) {
        best_distance = std::abs(crossing - phase_delay);
        best = crossing;
      }
    }
  }
  if (best_distance > unit_interval) throw std::logic_error("no clock crossing near the phase delay");
  clock_delay_ = best;
}

Complex Link::channel(double frequency) const {
  frequency = std::max(frequency, 1.0);
  const double omega = 2 * pi * frequency;
  // Each line sees twice the differential admittance of the receiver in the odd mode.
  const Complex receiver = 2.0 / parameters_.receiver_resistance_ohm +
                           Complex(0, omega * 2 * parameters_.receiver_capacitance_ff * 1e-15);
  const Abcd total = channel_abcd(frequency) * shunt(receiver);
  return 1.0 / (total.a + parameters_.transmitter_source_ohm * total.c);
}

Complex Link::ctle(double frequency) const {
  Complex value = parameters_.ctle_gain;
  for (double zero : parameters_.ctle_zeros_hz) value *= 1.0 + Complex(0, frequency / zero);
  for (double pole : parameters_.ctle_poles_hz) value /= 1.0 + Complex(0, frequency / pole);
  return value;
}

double Link::pulse_at(double time) const {
  const double index = (time - pulse_start_) / step_;
  if (index < 0 || index >= static_cast<double>(pulse_.size() - 1)) return 0.0;
  const int i = static_cast<int>(index);
  const double share = index - i;
  return pulse_[i] * (1 - share) + pulse_[i + 1] * share;
}

std::vector<double> Link::impulse_response(double step, int count) const {
  if (!(step > 0) || count < 1) throw std::invalid_argument("impulse response needs a positive step and count");
  int size = 1;
  while (size < 4 * count) size <<= 1;
  const double resolution = 1.0 / (size * step);
  std::vector<Complex> spectrum(size);
  for (int n = 0; n <= size / 2; ++n) {
    spectrum[n] = response(n * resolution);
    if (n > 0 && n < size / 2) spectrum[size - n] = std::conj(spectrum[n]);
  }
  spectrum[size / 2] = spectrum[size / 2].real();
  fft(spectrum, +1);
  std::vector<double> taps(count);
  for (int i = 0; i < count; ++i) taps[i] = spectrum[i].real() * resolution * step;
  return taps;
}

std::vector<double> Link::filter(const std::vector<double>& impulse, const std::vector<double>& wave) {
  std::vector<double> out(wave.size(), 0.0);
  for (std::size_t n = 0; n < wave.size(); ++n) {
    const std::size_t reach = std::min(impulse.size(), n + 1);
    double sum = 0;
    for (std::size_t k = 0; k < reach; ++k) sum += impulse[k] * wave[n - k];
    out[n] = sum;
  }
  return out;
}

}  // namespace ermin
