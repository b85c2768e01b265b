// Logic bench: payload checker, code-move counter and worst-value tracking
#pragma once

#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace bench {

constexpr uint8_t sync_byte = 0xB8;

// x^7 + x^6 + 1, first bit first, as benches/prbs.py
inline std::vector<uint8_t> prbs7(size_t count, unsigned seed = 0x7F) {
  unsigned state = seed & 0x7F;
  if (state == 0) throw std::invalid_argument("PRBS7 seed must be non-zero");
  std::vector<uint8_t> bits(count);
  for (size_t index = 0; index < count; ++index) {
    unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
    state = ((state << 1) | bit) & 0x7F;
    bits[index] = uint8_t(bit);
  }
  return bits;
}

// bytes as the DESER delivers them, oldest bit in bit 0
inline std::vector<uint8_t> unpack(const std::vector<uint8_t>& bytes) {
  std::vector<uint8_t> bits;
  bits.reserve(bytes.size() * 8);
  for (uint8_t value : bytes)
    for (int position = 0; position < 8; ++position) bits.push_back((value >> position) & 1);
  return bits;
}

struct PayloadResult {
  bool sync_found = false;
  long long compared = 0;
  long long errors = 0;
};

// The sync byte is searched at every bit offset, behind at least leader_bits_min zeros, so that a
// pattern among the samplers' decisions on LP-00 cannot pass for it. Payload bits not received count
// as errors, so a burst cut short can never pass.
constexpr size_t leader_bits_min = 32;

inline PayloadResult check_payload(const std::vector<uint8_t>& received_bits, const std::vector<uint8_t>& payload_bits) {
  PayloadResult result;
  const uint8_t pattern[8] = {0, 0, 0, 1, 1, 1, 0, 1};
  size_t start = leader_bits_min, zeros = 0;
  for (size_t index = 0; index < leader_bits_min && index < received_bits.size(); ++index)
    zeros = received_bits[index] ? 0 : zeros + 1;
  for (; start + 8 <= received_bits.size(); ++start) {
    bool match = zeros >= leader_bits_min;
    for (int index = 0; index < 8 && match; ++index) match = received_bits[start + index] == pattern[index];
    if (match) break;
    zeros = received_bits[start] ? 0 : zeros + 1;
  }
  if (start + 8 > received_bits.size()) {
    result.errors = (long long)payload_bits.size();
    return result;
  }
  result.sync_found = true;
  size_t first = start + 8;
  for (size_t index = 0; index < payload_bits.size(); ++index) {
    ++result.compared;
    size_t at = first + index;
    if (at >= received_bits.size() || received_bits[at] != payload_bits[index]) ++result.errors;
  }
  return result;
}

// A move is a jump of the code by more than the threshold between two loads, and a return is a move
// against the direction of the one before.
struct MoveCounter {
  explicit MoveCounter(int threshold) : threshold(threshold) {}
  void code(int value) {
    if (has_last && std::abs(value - last) > threshold) {
      int direction = value > last ? 1 : -1;
      if (moves > 0 && direction != last_direction) ++returns;
      last_direction = direction;
      ++moves;
    }
    last = value;
    has_last = true;
  }
  int threshold;
  int moves = 0;
  int returns = 0;
  int last = 0;
  int last_direction = 0;
  bool has_last = false;
};

// Largest value seen with where it was seen. A NaN poisons the result, so a figure that was never
// computed cannot pass as zero.
struct Worst {
  void add(double value, const std::string& where) {
    if (std::isnan(value)) {
      invalid = true;
      return;
    }
    if (count == 0 || value > value_) {
      value_ = value;
      at = where;
    }
    ++count;
  }
  // a signed error counts by its size
  void add_magnitude(double value, const std::string& where) { add(std::fabs(value), where); }
  double value() const {
    if (invalid || count == 0) return NAN;
    return value_;
  }
  double value_ = 0;
  std::string at;
  long long count = 0;
  bool invalid = false;
};

}  // namespace bench
