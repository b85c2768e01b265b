#pragma once

#include "ermin_model.h"

namespace ermin {

constexpr double pad_capacitance = 200e-15;

struct Abcd {
  Complex a, b, c, d;
  static Abcd identity() { return {1.0, 0.0, 0.0, 1.0}; }
  Abcd operator*(const Abcd&) const;
};

Abcd shunt(Complex admittance);
double loss_scale();
// odd mode of the pair with 200 fF pads at both ends, per line
Abcd channel_abcd(double frequency);

}  // namespace ermin
