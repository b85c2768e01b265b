// Logic bench: ermin_logic in Verilator with the receive-path model as its analog
#pragma once

#include <array>
#include <cmath>
#include <cstdint>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <utility>
#include <vector>

#include "checks.h"
#include "ermin_model.h"

class Vermin_logic;
class VerilatedContext;

namespace bench {

constexpr int lanes = 4;
constexpr int lane_data_state = 4;                  // LANE_DATA of rtl/ermin_pkg.sv
constexpr long long femto_per_pico = 1000;
constexpr int undriven = 2;                          // a line bit without differential drive
constexpr double quiet_after_ps = 200000;          // STOP is judged from this long after the clock lane's LP-11

struct LaneSetup {
  bool enters_hs = true;
  double lp_skew_ps = 0;          // lp_n switches this long after lp_p
  bool stuck_sampler = false;     // every sampler of the lane reads one, so its trim search cannot balance
  int stuck_hs = -1;              // every HS bit, leader to trail, at this level (0 or 1), or -1
  // data even, data odd, edge even, edge odd; NaN keeps the model's drawn offset
  std::array<double, 4> sampler_offset_mv{NAN, NAN, NAN, NAN};
};

struct Setup {
  std::string parameters;                         // model_parameters.txt from characterisation
  std::function<void(ermin::Parameters&)> adjust;
  std::array<double, 4> data_phase_skew_ps{};     // odd against even, on top of the model's own
  std::array<double, 4> edge_phase_skew_ps{};
  std::array<double, lanes> lane_skew_ps{0, 18, -25, 30};
  double phase_ps = 0;                            // added to every lane's clock-to-data skew
  uint64_t seed = 1;
  double wclk_period_ps = 2000.5;
  std::array<LaneSetup, lanes> lane{};
  std::function<ermin::Conditions(double time_ps)> conditions;
  std::function<double(double time_ps)> clock_drift_ps;  // extra clock path delay, played in the model
  double conditions_step_ps = 1e6;
  std::vector<std::pair<int, uint32_t>> writes;   // register writes after every reset
};

struct BurstPlan {
  int payload_bytes = 128;
  int zero_bytes = 24;
  int trail_bytes = 4;
  double lp_ps = 40000;
  double prepare_ps = 0;                          // LP-00 without HS drive before the leader
  double gap_ps = 400000;
  double clock_lead_ps = NAN;                     // clock lane's LP-01 before the data lanes', 3 lp if NaN
  std::array<bool, lanes> abort{};                // LP-01 then straight back to LP-11
};

struct LaneResult {
  PayloadResult payload;
  bool expected = false;                          // lane trained, not failed, carried HS in this burst
  bool reached_data = false;                      // etap_en fell while in HS, so the aligner found sync
  double sampling_error_ui = 0;                   // signed, the largest of the probes at the start, middle and end of
                                                  // the payload of every lane that carried HS, trained or not
};

struct BurstResult {
  std::array<LaneResult, lanes> lane;
  double start_ps = 0;
  double end_ps = 0;
  int stop_violations = 0;                        // enables or byte clocks seen in the STOP after the burst
  std::string first_stop_violation;
};

struct Codes {
  int coded = 0, codee = 0;
  std::array<ermin::LaneCodes, lanes> lane{};
};

class Bench {
 public:
  explicit Bench(const Setup& setup);
  ~Bench();

  void reset();
  void write_register(int address, uint32_t value);
  uint32_t read_register(int address);
  BurstResult burst(const BurstPlan& plan);
  void idle(double duration_ps);

  bool trained(int lane) const;
  int lane_state(int lane) const;
  bool gate_open() const;
  int sequencer_step() const;                     // 0 while idle, or -1 in a logic without the sequencer
  void step_word();
  bool failed(int lane) const;
  bool settled() const;                           // every lane trained or failed
  Codes codes() const;
  double now_ps() const { return double(now_) / femto_per_pico; }
  const ermin::Receiver& receiver() const { return *receiver_; }
  ermin::Conditions conditions() const { return conditions_; }

  // called at every rising word edge, after the code check
  std::function<void()> on_word;

  // counted over the whole run
  int code_changes_while_clocked = 0;
  std::string first_clocked_change;
  const ermin::Parameters& parameters() const { return parameters_; }

  // enable changes of the shared path and lane 0, logged while asked for
  struct EnableChange {
    double time_ps;
    std::string name;
    bool value;
  };
  void start_enable_log();
  bool log_enables = false;
  std::vector<EnableChange> enable_log;
  double lane0_lp01_ps() const;                  // lane 0's LP-01 in the last burst
  std::vector<double> lane0_lp_ps() const;       // lane 0's LP changes in the last burst, LP-01 first

 private:
  struct Line {
    long long time;
    bool p, n;
  };
  struct Lane {
    std::vector<Line> lp;                         // transitions, time-ordered
    long long hs_start = 0, hs_end = 0;
    std::vector<uint8_t> hs_bits;
    std::vector<uint8_t> received;                // data bytes loaded while ddes_en was high
    bool clock_on = false, edge_clock_on = false;
    bool bclk = false, bclke = false;
    uint8_t next_data = 0, next_edge = 0;
  };

  void run_until(long long time);
  void word_edge(bool rising);
  void byte_edge(bool rising);
  void load_bytes();
  void update_conditions();
  void apply_lp(long long time);
  void check_codes();
  void record_enables(bool quiet = false);
  std::string enables_in_stop() const;
  bool lp_at(const std::vector<Line>& lines, long long time, bool& p, bool& n) const;
  int line_bit(int lane, long long time) const;   // 0, 1 or undriven
  ermin::LaneCodes lane_codes(int lane) const;
  void eval();

  Setup setup_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vermin_logic> top_;
  std::unique_ptr<ermin::Receiver> receiver_;
  ermin::Parameters parameters_;
  std::vector<bool> last_enables_;
  ermin::Conditions conditions_{0.7, 25};
  std::mt19937_64 random_;

  long long now_ = 0;
  long long word_period_ = 0;
  long long next_word_ = 0;
  bool word_high_ = false;
  long long next_byte_ = 0;
  bool byte_high_ = false;
  long long next_conditions_ = 0;

  std::array<Lane, lanes> lane_;
  std::vector<Line> clock_lp_;
  Codes last_codes_;
  bool last_clocked_ = false;
  std::array<bool, lanes> last_lane_clocked_{};
  unsigned burst_count_ = 0;
};

}  // namespace bench
