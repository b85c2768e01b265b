// Known answers for the logic bench's own measurements
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "checks.h"

using namespace bench;

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
  if (!condition) {
    ++failures;
    std::printf("FAIL %s\n", what.c_str());
  }
}

std::vector<uint8_t> line(const std::vector<uint8_t>& payload, int zeros) {
  std::vector<uint8_t> bits(zeros, 0);
  for (int position = 0; position < 8; ++position) bits.push_back((sync_byte >> position) & 1);
  bits.insert(bits.end(), payload.begin(), payload.end());
  bits.insert(bits.end(), 8, 0);
  return bits;
}

std::vector<uint8_t> pack(const std::vector<uint8_t>& bits, bool oldest_first) {
  std::vector<uint8_t> bytes(bits.size() / 8, 0);
  for (size_t index = 0; index < bytes.size() * 8; ++index) {
    int position = oldest_first ? int(index % 8) : 7 - int(index % 8);
    bytes[index / 8] |= uint8_t(bits[index] << position);
  }
  return bytes;
}

}  // namespace

int main() {
  auto payload = prbs7(512, 0x35);

  // the PRBS7 sequence repeats after 127 bits and not before
  auto long_run = prbs7(254);
  bool repeats = true, early = true;
  for (int index = 0; index < 127; ++index) repeats &= long_run[index] == long_run[index + 127];
  for (int period = 1; period < 127 && early; ++period) {
    bool same = true;
    for (int index = 0; index < 127 && same; ++index) same = long_run[index] == long_run[index + period];
    early = !same;
  }
  expect(repeats && early, "PRBS7 period is 127");

  // a clean burst at every bit offset, through the DESER's byte order
  for (int zeros = 32; zeros < 40; ++zeros) {
    auto result = check_payload(unpack(pack(line(payload, zeros), true)), payload);
    expect(result.sync_found && result.errors == 0 && result.compared == 512,
           "clean burst at offset " + std::to_string(zeros));
  }

  // one flipped payload bit counts once, a flipped sync bit loses the burst
  auto bits = line(payload, 36);
  bits[36 + 8 + 100] ^= 1;
  auto flipped = check_payload(bits, payload);
  expect(flipped.sync_found && flipped.errors == 1, "one payload error");
  bits = line(payload, 36);
  bits[36 + 3] ^= 1;
  expect(check_payload(bits, payload).errors > 0, "damaged sync byte");

  // bytes read with the newest bit first must fail
  auto swapped = check_payload(unpack(pack(line(payload, 40), false)), payload);
  expect(swapped.errors > 100, "bit order swapped");

  // a payload cut short counts its missing bits
  bits = line(payload, 36);
  bits.resize(bits.size() - 8 - 40);
  expect(check_payload(bits, payload).errors == 40, "payload cut by 40 bits");

  // The sync byte needs its leader, so a sync pattern among the decisions on LP-00 before the leader
  // is passed over, and one behind too short a leader is not taken.
  bits = {1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0};
  auto leader = line(payload, 40);
  bits.insert(bits.end(), leader.begin(), leader.end());
  auto behind_noise = check_payload(bits, payload);
  expect(behind_noise.sync_found && behind_noise.errors == 0, "sync pattern in LP-00 before the leader");
  expect(!check_payload(line(payload, 31), payload).sync_found, "leader of 31 zeros");

  // nothing received, or only zeros
  expect(!check_payload({}, payload).sync_found && check_payload({}, payload).errors == 512, "nothing received");
  expect(!check_payload(std::vector<uint8_t>(800, 0), payload).sync_found, "zeros only");

  // moves of the code and returns
  MoveCounter moves(40);
  for (int code : {300, 301, 302, 470, 471, 469, 301, 300}) moves.code(code);
  expect(moves.moves == 2 && moves.returns == 1, "two moves, one back");
  MoveCounter steady(40);
  for (int code : {300, 320, 340, 360, 380}) steady.code(code);
  expect(steady.moves == 0, "tracking steps are not moves");
  MoveCounter down(40);
  for (int code : {470, 300, 130}) down.code(code);
  expect(down.moves == 2 && down.returns == 0, "two moves the same way");

  // the worst of unequal values, in both orders, and a missing value
  Worst rising, falling;
  rising.add(0.02, "a");
  rising.add(0.07, "b");
  falling.add(0.07, "b");
  falling.add(0.02, "a");
  expect(rising.value() == 0.07 && falling.value() == 0.07 && rising.at == "b" && falling.at == "b", "worst in both orders");
  Worst early_first, late_first;
  early_first.add_magnitude(-0.3, "early");
  early_first.add_magnitude(0.1, "late");
  late_first.add_magnitude(0.1, "late");
  late_first.add_magnitude(-0.3, "early");
  expect(early_first.value() == 0.3 && late_first.value() == 0.3 && late_first.at == "early", "signed errors by size");
  Worst negative;
  negative.add(-0.5, "a");
  negative.add(-0.1, "b");
  expect(negative.value() == -0.1, "worst of negative values");
  Worst poisoned;
  poisoned.add(0.01, "a");
  poisoned.add(NAN, "b");
  expect(std::isnan(poisoned.value()), "a NaN poisons the worst");
  expect(std::isnan(Worst().value()), "no value at all");

  std::printf("prbs7_first =");
  for (uint8_t bit : prbs7(32)) std::printf(" %d", bit);
  std::printf("\n%d failed\n", failures);
  return failures ? 1 : 0;
}
