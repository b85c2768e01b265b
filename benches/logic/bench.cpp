#include "bench.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <type_traits>
#include <utility>

#include "Vermin_logic.h"
#include "Vermin_logic___024root.h"
#include "verilated.h"

namespace bench {

namespace {

constexpr long long ui = 125 * femto_per_pico;
constexpr long long byte_half = 500 * femto_per_pico;
constexpr long long byte_grid_offset = 137 * femto_per_pico;

long long femto(double picoseconds) { return (long long)(picoseconds * femto_per_pico + 0.5); }

int field(uint32_t value, int lsb, int width) { return int((value >> lsb) & ((1u << width) - 1)); }

template <typename Root, typename = void>
struct has_sequencer : std::false_type {};
template <typename Root>
struct has_sequencer<Root, std::void_t<decltype(std::declval<Root&>().ermin_logic__DOT__sequencer__DOT__step)>>
    : std::true_type {};

// The fixture logic of the bench's tests has no sequencer.
template <typename Root>
int step_of(const Root& root) {
  if constexpr (has_sequencer<Root>::value) return int(root.ermin_logic__DOT__sequencer__DOT__step);
  else return -1;
}

template <std::size_t words>
int field(const VlWide<words>& value, int lsb, int width) {
  int result = 0;
  for (int bit = 0; bit < width; ++bit) {
    int at = lsb + bit;
    result |= int((value[at / 32] >> (at % 32)) & 1u) << bit;
  }
  return result;
}

}  // namespace

Bench::Bench(const Setup& setup) : setup_(setup), random_(setup.seed) {
  context_ = std::make_unique<VerilatedContext>();
  context_->randReset(2);
  context_->randSeed(int(setup.seed & 0x7FFFFFFF));
  top_ = std::make_unique<Vermin_logic>(context_.get());

  auto parameters = ermin::load_parameters(setup.parameters);
  if (setup.adjust) setup.adjust(parameters);

  std::array<double, lanes> skew = setup.lane_skew_ps;
  for (double& value : skew) value += setup.phase_ps;
  parameters_ = parameters;
  receiver_ = std::make_unique<ermin::Receiver>(parameters, skew, setup.seed);
  // stated phase skews add to the lane's own drawn ones
  for (int index = 0; index < lanes; ++index)
    receiver_->set_phase_skew(index, receiver_->phase_skew_ps(index, false) + setup.data_phase_skew_ps[index],
                              receiver_->phase_skew_ps(index, true) + setup.edge_phase_skew_ps[index]);
  for (int index = 0; index < lanes; ++index)
    for (int sampler = 0; sampler < 4; ++sampler)
      if (!std::isnan(setup.lane[index].sampler_offset_mv[sampler]))
        receiver_->set_sampler_offset(index, sampler, setup.lane[index].sampler_offset_mv[sampler]);
  if (!setup_.conditions) {
    ermin::Conditions nominal = conditions_;
    setup_.conditions = [nominal](double) { return nominal; };
  }

  word_period_ = femto(setup.wclk_period_ps);
  next_word_ = word_period_ / 2;
  next_byte_ = byte_grid_offset;
  update_conditions();

  top_->wclk = 0;
  top_->rst_n = 0;
  top_->lp_p = 0xF;
  top_->lp_n = 0xF;
  top_->clk_lp_p = 1;
  top_->clk_lp_n = 1;
  top_->bclk = 0;
  top_->bclke = 0;
  top_->data_byte = 0;
  top_->edge_byte = 0;
  top_->reg_addr = 0;
  top_->reg_write = 0;
  top_->reg_wdata = 0;
  top_->reg_read = 0;
  eval();
}

Bench::~Bench() { top_->final(); }

void Bench::eval() {
  context_->time(uint64_t(now_ / femto_per_pico));
  top_->eval();
}

void Bench::reset() {
  top_->rst_n = 0;
  run_until(now_ + 8 * word_period_);
  top_->rst_n = 1;
  run_until(now_ + 16 * word_period_);
  for (const auto& [address, value] : setup_.writes) write_register(address, value);
  last_codes_ = codes();
}

// Bus inputs change half a word away from the rising edge that takes them.
void Bench::write_register(int address, uint32_t value) {
  long long falling = next_word_ + (word_high_ ? 0 : word_period_ / 2);
  run_until(falling);
  top_->reg_addr = uint8_t(address);
  top_->reg_wdata = value;
  top_->reg_write = 1;
  run_until(now_ + word_period_);
  top_->reg_write = 0;
}

uint32_t Bench::read_register(int address) {
  long long falling = next_word_ + (word_high_ ? 0 : word_period_ / 2);
  run_until(falling);
  top_->reg_addr = uint8_t(address);
  top_->reg_read = 1;
  run_until(now_ + word_period_);
  top_->reg_read = 0;
  return top_->reg_rdata;
}

int Bench::sequencer_step() const { return step_of(*top_->rootp); }

int Bench::lane_state(int lane) const { return field(top_->rootp->ermin_logic__DOT__lane_state, 3 * lane, 3); }

bool Bench::trained(int lane) const { return (top_->lane_trained >> lane) & 1; }
bool Bench::failed(int lane) const { return (top_->lane_failed >> lane) & 1; }

bool Bench::settled() const {
  for (int lane = 0; lane < lanes; ++lane)
    if (!trained(lane) && !failed(lane)) return false;
  return true;
}

ermin::LaneCodes Bench::lane_codes(int lane) const {
  ermin::LaneCodes codes{};
  codes.coded = top_->coded;
  codes.codee = top_->codee;
  codes.deskew_data = field(top_->deskew_data, 6 * lane, 6);
  codes.deskew_edge = field(top_->deskew_edge, 6 * lane, 6);
  for (int phase = 0; phase < 4; ++phase) {
    codes.phase_trim[phase] = field(top_->phase_trim, 5 * (4 * lane + phase), 5);
    codes.sampler_trim[phase] = field(top_->sampler_trim, 5 * (4 * lane + phase), 5);
  }
  codes.cal = (top_->cal >> lane) & 1;
  return codes;
}

Codes Bench::codes() const {
  Codes result;
  result.coded = top_->coded;
  result.codee = top_->codee;
  for (int lane = 0; lane < lanes; ++lane) result.lane[lane] = lane_codes(lane);
  return result;
}

// A clock drift is played as an extra delay of the model's clock path, so the logic's codes stay
// the line's codes and a move at an end guard lands where the line really is.
void Bench::update_conditions() {
  conditions_ = setup_.conditions(now_ps());
  if (receiver_) {
    receiver_->set_conditions(conditions_);
    if (setup_.clock_drift_ps) receiver_->set_clock_shift_ps(setup_.clock_drift_ps(now_ps()));
  }
  next_conditions_ = now_ + femto(setup_.conditions_step_ps);
}

bool Bench::lp_at(const std::vector<Line>& lines, long long time, bool& p, bool& n) const {
  p = true;
  n = true;
  for (const Line& line : lines) {
    if (line.time > time) break;
    p = line.p;
    n = line.n;
  }
  return p || n;
}

void Bench::apply_lp(long long time) {
  uint8_t p = 0, n = 0;
  for (int index = 0; index < lanes; ++index) {
    const Lane& lane = lane_[index];
    bool line_p = true, line_n = true;
    // lp_n runs behind lp_p by the lane's skew
    long long skew = femto(setup_.lane[index].lp_skew_ps);
    bool ignored;
    lp_at(lane.lp, time, line_p, ignored);
    lp_at(lane.lp, time - skew, ignored, line_n);
    p |= uint8_t(line_p) << index;
    n |= uint8_t(line_n) << index;
  }
  top_->lp_p = p;
  top_->lp_n = n;
  bool clock_p, clock_n;
  lp_at(clock_lp_, time, clock_p, clock_n);
  top_->clk_lp_p = clock_p;
  top_->clk_lp_n = clock_n;
}

// LP-10 reads as one and LP-01 as zero. LP-00 and LP-11 hold both lines at one level, so they
// reach the samplers as a differential zero and the samplers' offsets decide.
int Bench::line_bit(int index, long long time) const {
  const Lane& lane = lane_[index];
  if (time >= lane.hs_start && time < lane.hs_end) return lane.hs_bits[size_t((time - lane.hs_start) / ui)];
  bool p, n;
  lp_at(lane.lp, time, p, n);
  if (p == n) return undriven;
  return p;
}

void Bench::check_codes() {
  Codes now = codes();
  bool gate = top_->gate_en;
  if (!(now.coded == last_codes_.coded && now.codee == last_codes_.codee) && (gate || last_clocked_)) {
    ++code_changes_while_clocked;
    if (first_clocked_change.empty())
      first_clocked_change = "coded/codee at " + std::to_string(now_ps() / 1e3) + " ns";
  }
  for (int index = 0; index < lanes; ++index) {
    bool clocked = gate && (((top_->dtap_en | top_->etap_en) >> index) & 1);
    const auto& mine = now.lane[index];
    const auto& before = last_codes_.lane[index];
    bool changed = mine.deskew_data != before.deskew_data || mine.deskew_edge != before.deskew_edge;
    for (int phase = 0; phase < 4; ++phase) changed |= mine.phase_trim[phase] != before.phase_trim[phase];
    if (changed && (clocked || last_lane_clocked_[index])) {
      ++code_changes_while_clocked;
      if (first_clocked_change.empty())
        first_clocked_change = "lane " + std::to_string(index) + " deskew or trim at " + std::to_string(now_ps() / 1e3) + " ns";
    }
    last_lane_clocked_[index] = clocked;
  }
  last_clocked_ = gate;
  last_codes_ = now;
}

void Bench::word_edge(bool rising) {
  word_high_ = rising;
  top_->wclk = rising;
  if (rising) {
    apply_lp(now_);
    if (now_ >= next_conditions_) update_conditions();
  }
}

void Bench::byte_edge(bool rising) {
  byte_high_ = rising;
  uint8_t clocks = 0, edge_clocks = 0;
  for (int index = 0; index < lanes; ++index) {
    Lane& lane = lane_[index];
    lane.bclk = rising && lane.clock_on;
    lane.bclke = rising && lane.edge_clock_on;
    clocks |= uint8_t(lane.bclk) << index;
    edge_clocks |= uint8_t(lane.bclke) << index;
  }
  top_->bclk = clocks;
  top_->bclke = edge_clocks;
}

// The DESERs load their byte registers on the rising edge, so the bytes change just after it, each
// holding the eight bits of the byte period that has just ended.
void Bench::load_bytes() {
  uint32_t data_bytes = top_->data_byte, edge_bytes = top_->edge_byte;
  for (int index = 0; index < lanes; ++index) {
    Lane& lane = lane_[index];
    if (!lane.bclk && !lane.bclke) continue;
    bool data_on = (top_->ddes_en >> index) & 1, edge_on = (top_->edes_en >> index) & 1;
    // The model runs on every byte period of the lane's clock, so that its pipeline holds this burst's
    // line bits, not the last burst's, when a DESER turns on.
    uint8_t data = 0, edge = 0, sent = 0, quiet = 0;
    long long first = now_ - 2 * byte_half + ui / 2;
    for (int bit = 0; bit < 8; ++bit) {
      int level = line_bit(index, first + bit * ui);
      if (level == undriven) quiet |= uint8_t(1 << bit);
      else sent |= uint8_t(level << bit);
    }
    receiver_->byte(index, lane_codes(index), sent, &data, &edge, quiet);
    if (setup_.lane[index].stuck_sampler) data = edge = 0xFF;
    if (lane.bclk) {
      lane.next_data = data_on ? data : 0;
      if (data_on) lane.received.push_back(lane.next_data);
      data_bytes = (data_bytes & ~(0xFFu << (8 * index))) | uint32_t(lane.next_data) << (8 * index);
    }
    if (lane.bclke) {
      lane.next_edge = edge_on ? edge : 0;
      edge_bytes = (edge_bytes & ~(0xFFu << (8 * index))) | uint32_t(lane.next_edge) << (8 * index);
    }
  }
  top_->data_byte = data_bytes;
  top_->edge_byte = edge_bytes;
}

// Byte-clock edges lie on a fixed 500 ps grid, and a lane's clock starts on the grid's next rising
// edge after its gate and tap enables open.
void Bench::run_until(long long time) {
  while (true) {
    bool byte_active = byte_high_;
    for (const Lane& lane : lane_) byte_active |= lane.clock_on || lane.edge_clock_on;
    long long next = next_word_;
    if (byte_active) next = std::min(next, next_byte_);
    if (next > time) break;
    now_ = next;
    bool word_due = next_word_ == now_;
    bool byte_due = byte_active && next_byte_ == now_;
    bool word_rising = !word_high_;
    if (word_due) word_edge(word_rising);
    bool byte_rising = false;
    if (byte_due) {
      long long index = (now_ - byte_grid_offset) / byte_half;
      byte_rising = index % 2 == 0;
      byte_edge(byte_rising);
    }
    eval();
    if (byte_rising) {
      load_bytes();
      eval();
    }
    if (word_due) {
      next_word_ += word_period_ / 2;
      if (word_rising) {
        check_codes();
        if (on_word) on_word();
        if (log_enables) record_enables();
        bool gate = top_->gate_en;
        for (int index = 0; index < lanes; ++index) {
          bool held = !((top_->div_rstb >> index) & 1);
          lane_[index].clock_on = gate && !held && ((top_->dtap_en >> index) & 1);
          lane_[index].edge_clock_on = gate && !held && ((top_->etap_en >> index) & 1);
        }
      }
    }
    if (byte_due || next_byte_ <= now_) {
      long long index = (now_ - byte_grid_offset) / byte_half + 1;
      next_byte_ = byte_grid_offset + index * byte_half;
    }
  }
  now_ = time;
}

void Bench::start_enable_log() {
  enable_log.clear();
  last_enables_.clear();
  record_enables(true);
  log_enables = true;
}

void Bench::record_enables(bool quiet) {
  const std::vector<std::pair<const char*, bool>> enables = {
      {"bias_en", top_->bias_en},
      {"clkterm_en", top_->clkterm_en},
      {"clkctle_en", top_->clkctle_en},
      {"clkrx_en", top_->clkrx_en},
      {"gate_en", top_->gate_en},
      {"term_en", top_->term_en & 1},
      {"ctle_en", top_->ctle_en & 1},
      {"dtap_en", top_->dtap_en & 1},
      {"etap_en", top_->etap_en & 1},
      {"ddes_en", top_->ddes_en & 1},
      {"edes_en", top_->edes_en & 1},
      {"div_rstb", top_->div_rstb & 1},
      {"cal", top_->cal & 1},
  };
  if (last_enables_.size() != enables.size()) last_enables_.assign(enables.size(), false);
  for (size_t index = 0; index < enables.size(); ++index) {
    if (enables[index].second == last_enables_[index]) continue;
    if (!quiet) enable_log.push_back({now_ps(), enables[index].first, enables[index].second});
    last_enables_[index] = enables[index].second;
  }
}

std::vector<double> Bench::lane0_lp_ps() const {
  std::vector<double> times;
  for (const Line& line : lane_[0].lp) times.push_back(double(line.time) / femto_per_pico);
  return times;
}

double Bench::lane0_lp01_ps() const {
  return lane_[0].lp.empty() ? NAN : double(lane_[0].lp.front().time) / femto_per_pico;
}

// Everything but the tap enables must be low in STOP, and no byte clock may run.
std::string Bench::enables_in_stop() const {
  std::string awake;
  auto add = [&](bool high, const char* name) {
    if (high) awake += std::string(awake.empty() ? "" : " ") + name;
  };
  add(top_->bias_en, "bias_en");
  add(top_->clkterm_en, "clkterm_en");
  add(top_->clkctle_en, "clkctle_en");
  add(top_->clkrx_en, "clkrx_en");
  add(top_->gate_en, "gate_en");
  add(top_->term_en, "term_en");
  add(top_->ctle_en, "ctle_en");
  add(top_->ddes_en, "ddes_en");
  add(top_->edes_en, "edes_en");
  add(top_->div_rstb, "div_rstb");
  add(top_->cal, "cal");
  bool clocks = false;
  for (const Lane& lane : lane_) clocks |= lane.clock_on || lane.edge_clock_on || lane.bclk || lane.bclke;
  add(clocks, "bclk");
  return awake;
}

void Bench::idle(double duration_ps) { run_until(now_ + femto(duration_ps)); }

BurstResult Bench::burst(const BurstPlan& plan) {
  BurstResult result;
  std::uniform_int_distribution<long long> jitter(0, 999);
  long long start = now_ + femto(double(jitter(random_)));
  long long lp = femto(plan.lp_ps);
  long long prepare = femto(plan.prepare_ps);
  long long lead = std::isnan(plan.clock_lead_ps) ? 3 * lp : femto(plan.clock_lead_ps);
  result.start_ps = double(start) / femto_per_pico;

  clock_lp_ = {{start, false, true}, {start + lp, true, false}, {start + 2 * lp, false, false}};
  unsigned seed = 1 + burst_count_++ % 127;
  auto payload = prbs7(size_t(plan.payload_bytes) * 8, seed);
  long long hs_from = start + lead + 2 * lp + prepare;
  long long last_end = hs_from;
  for (int index = 0; index < lanes; ++index) {
    Lane& lane = lane_[index];
    lane.received.clear();
    lane.hs_start = lane.hs_end = 0;
    lane.hs_bits.clear();
    lane.lp.clear();
    result.lane[index].expected = trained(index) && !failed(index) && setup_.lane[index].enters_hs && !plan.abort[index];
    if (!setup_.lane[index].enters_hs) continue;
    if (plan.abort[index]) {
      lane.lp = {{start + lead, false, true}, {start + lead + lp, true, true}};
      continue;
    }
    std::vector<uint8_t> bits(size_t(plan.zero_bytes) * 8, 0);
    for (int position = 0; position < 8; ++position) bits.push_back((sync_byte >> position) & 1);
    bits.insert(bits.end(), payload.begin(), payload.end());
    bits.insert(bits.end(), size_t(plan.trail_bytes) * 8, uint8_t(!payload.back()));
    if (setup_.lane[index].stuck_hs >= 0) std::fill(bits.begin(), bits.end(), uint8_t(setup_.lane[index].stuck_hs));
    lane.hs_start = hs_from;
    lane.hs_end = lane.hs_start + (long long)bits.size() * ui;
    lane.hs_bits = std::move(bits);
    lane.lp = {{start + lead, false, true}, {start + lead + lp, true, false}, {start + lead + 2 * lp, false, false},
               {lane.hs_end, true, true}};
    last_end = std::max(last_end, lane.hs_end);
  }
  long long clock_stop = last_end + lp;
  clock_lp_.push_back({clock_stop, true, true});

  // sampling error at the start, middle and end of the payload, with the codes and conditions of that moment
  long long payload_start = hs_from + ((long long)plan.zero_bytes * 8 + 8) * ui;
  long long payload_length = (long long)plan.payload_bytes * 8 * ui;
  std::array<bool, lanes> data_seen{};
  long long quiet_from = clock_stop + femto(quiet_after_ps);
  auto watch = [&](long long until) {
    while (now_ < until) {
      run_until(std::min(until, now_ + word_period_));
      for (int index = 0; index < lanes; ++index) {
        bool in_hs = now_ >= lane_[index].hs_start && now_ < lane_[index].hs_end;
        if (in_hs && lane_state(index) == lane_data_state) data_seen[index] = true;
      }
      if (now_ >= quiet_from) {
        std::string awake = enables_in_stop();
        if (!awake.empty()) {
          ++result.stop_violations;
          if (result.first_stop_violation.empty())
            result.first_stop_violation = awake + " at " + std::to_string(now_ps() / 1e3) + " ns";
        }
      }
    }
  };
  for (long long probe : {payload_start + ui, payload_start + payload_length / 2, payload_start + payload_length - ui}) {
    watch(probe);
    for (int index = 0; index < lanes; ++index) {
      if (lane_[index].hs_bits.empty()) continue;
      double error = receiver_->sampling_error_ui(index, lane_codes(index));
      if (std::fabs(error) > std::fabs(result.lane[index].sampling_error_ui)) result.lane[index].sampling_error_ui = error;
    }
  }
  watch(clock_stop + femto(plan.gap_ps));

  for (int index = 0; index < lanes; ++index) {
    LaneResult& lane = result.lane[index];
    lane.reached_data = data_seen[index];
    if (lane_[index].hs_bits.empty()) continue;
    lane.payload = check_payload(unpack(lane_[index].received), payload);
  }
  result.end_ps = now_ps();
  return result;
}

bool Bench::gate_open() const { return top_->gate_en; }
void Bench::step_word() { run_until(now_ + word_period_); }

}  // namespace bench
