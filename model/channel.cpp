// Coupled RLGC channel: 12 cm board, connector, 10 cm flex, with the loss scaled to 14 dB at 4 GHz
#include <cmath>
#include <stdexcept>
#include <vector>

#include "channel.h"

namespace ermin {

namespace {

constexpr double light = 299792458.0;
constexpr double pi = 3.14159265358979323846;
constexpr double port = 50.0;
constexpr double loss_target_db = 14.0;
constexpr double loss_frequency = 4e9;

// Djordjevic-Sarkar corners, and the frequency where permittivity and loss tangent are given
constexpr double debye_low = 1e6;
constexpr double debye_high = 1e12;
constexpr double reference = 4e9;

struct Segment {
  double length, z_odd, z_even, permittivity, loss_tangent, r_dc, r_skin;
};

// physical values before loss scaling, per unit length in SI units
const Segment segments[] = {
    {0.12, 50.0, 60.0, 4.0, 0.020, 9.6, 3.2e-3},    // board
    {0.008, 50.0, 60.0, 3.0, 0.010, 3.8, 2.0e-3},   // connector
    {0.10, 50.0, 60.0, 3.4, 0.020, 28.7, 4.8e-3},   // flex
};

Complex debye_shape(double frequency) {
  const double w1 = 2 * pi * debye_low, w2 = 2 * pi * debye_high;
  const Complex jw(0, 2 * pi * frequency);
  return std::log((w2 + jw) / (w1 + jw)) / std::log(w2 / w1);
}

Complex permittivity(const Segment& s, double frequency) {
  const Complex at_reference = debye_shape(reference);
  const double delta = s.loss_tangent * s.permittivity / -at_reference.imag();
  const double infinite = s.permittivity - delta * at_reference.real();
  return infinite + delta * debye_shape(frequency);
}

// Z' = Rdc + Rs sqrt(f) (1 + j) + jwL and Y' = jw C eps(f) / eps(reference), odd mode
Abcd line(const Segment& s, double frequency, double scale) {
  const double omega = 2 * pi * frequency;
  const double inductance = s.z_odd * std::sqrt(s.permittivity) / light;
  const double capacitance = std::sqrt(s.permittivity) / (s.z_odd * light);
  const double skin = s.r_skin * scale * std::sqrt(frequency);
  const Complex z(s.r_dc + skin, skin + omega * inductance);
  Segment scaled = s;
  scaled.loss_tangent *= scale;
  const Complex y = Complex(0, omega * capacitance) * permittivity(scaled, frequency) / s.permittivity;
  const Complex gamma = std::sqrt(z * y);
  const Complex characteristic = std::sqrt(z / y);
  const Complex theta = gamma * s.length;
  return {std::cosh(theta), characteristic * std::sinh(theta), std::sinh(theta) / characteristic, std::cosh(theta)};
}

double line_loss_db(double frequency, double scale) {
  frequency = std::max(frequency, 1.0);
  Abcd total = Abcd::identity();
  for (const auto& s : segments) total = total * line(s, frequency, scale);
  const Complex s21 = 2.0 / (total.a + total.b / port + total.c * port + total.d);
  return -20 * std::log10(std::abs(s21));
}

// factor on the skin and dielectric terms that gives 14 dB at 4 GHz, by bisection
double find_loss_scale() {
  double low = 0.05, high = 20.0;
  if (line_loss_db(loss_frequency, low) > loss_target_db || line_loss_db(loss_frequency, high) < loss_target_db)
    throw std::logic_error("loss scale outside its bracket");
  for (int i = 0; i < 200 && high - low > 1e-12; ++i) {
    const double middle = 0.5 * (low + high);
    (line_loss_db(loss_frequency, middle) < loss_target_db ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace

Abcd Abcd::operator*(const Abcd& o) const {
  return {a * o.a + b * o.c, a * o.b + b * o.d, c * o.a + d * o.c, c * o.b + d * o.d};
}

Abcd shunt(Complex admittance) { return {1.0, 0.0, admittance, 1.0}; }

double loss_scale() {
  static const double scale = find_loss_scale();
  return scale;
}

Abcd channel_abcd(double frequency) {
  frequency = std::max(frequency, 1.0);
  const double scale = loss_scale();
  Abcd total = shunt(Complex(0, 2 * pi * frequency * pad_capacitance));
  for (const auto& s : segments) total = total * line(s, frequency, scale);
  return total * shunt(Complex(0, 2 * pi * frequency * pad_capacitance));
}

double channel_loss_db(double frequency) { return line_loss_db(frequency, loss_scale()); }

}  // namespace ermin
