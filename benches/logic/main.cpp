// Logic bench cases and the model bench's drift run
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.h"
#include "registers.h"

using namespace bench;

namespace {

struct Verdict {
  bool pass = true;
  std::string why;
  void fail(const std::string& reason) {
    if (pass) why = reason;
    pass = false;
  }
};

struct Options {
  std::string package;
  std::string parameters;
  std::string parameters_ff_cold;
  std::vector<std::string> cases;
  std::string mode = "cases";
  // drift run
  double duration_ms = 10;
  int burst_bytes = 4096;
  double burst_period_us = 20;
  double supply_low = 0.665, supply_high = 0.735, supply_sweep_ms = 1;
  double temperature_low = -20, temperature_high = 85, temperature_sweep_ms = 10;
  double start_vdd = 0.7, start_temperature = 25;
  bool hold = false;
  std::string csv, codes;
  uint64_t seed = 1;
  std::vector<std::pair<int, uint32_t>> writes;
};

constexpr double sampling_limit_ui = 0.1;
constexpr int training_burst_limit = 300;
constexpr int update_words_limit = 40;          // the plan's longest update, in words from its strobe
bool verbose = false;

// one line a burst for debugging: training phase, codes, and each lane's sync and payload errors
void trace(Bench& bench, const BurstResult& result, int burst) {
  if (!verbose) return;
  uint32_t status = bench.read_register(register_status);
  Codes codes = bench.codes();
  std::printf("  burst %d at %.1f us: phase %u coded %d codee %d", burst, result.start_ps * 1e-6, status & 0x7,
              codes.coded, codes.codee);
  for (int lane = 0; lane < lanes; ++lane) {
    const LaneResult& outcome = result.lane[lane];
    std::printf(" | %d%s%s sync %d err %lld data %d dsk %d", lane, bench.trained(lane) ? "T" : "", bench.failed(lane) ? "F" : "",
                outcome.payload.sync_found, outcome.payload.errors, outcome.reached_data, codes.lane[lane].deskew_data);
  }
  std::printf("\n");
}

BurstPlan training_plan() {
  BurstPlan plan;
  plan.payload_bytes = 256;
  return plan;
}

// a setup with the tt parameters and the register writes asked for
Setup base(const Options& options) {
  Setup setup;
  setup.parameters = options.parameters;
  setup.writes = options.writes;
  return setup;
}

// Training starts by itself after reset. Bursts run until every lane has trained or failed, and the
// count is returned, or -1.
int train(Bench& bench, const BurstPlan& plan, int limit = training_burst_limit) {
  bench.reset();
  for (int count = 1; count <= limit; ++count) {
    BurstResult result = bench.burst(plan);
    trace(bench, result, count);
    if (bench.settled()) return count;
  }
  return -1;
}

struct Tally {
  long long bits = 0, errors = 0, bursts = 0, missed_sync = 0, missed_data = 0, stop_violations = 0;
  Worst sampling;
  std::string first_problem;
  void add(const BurstResult& result, int burst) {
    ++bursts;
    for (int lane = 0; lane < lanes; ++lane) {
      const LaneResult& outcome = result.lane[lane];
      if (!outcome.expected) continue;
      std::string where = "lane " + std::to_string(lane) + " burst " + std::to_string(burst);
      bits += outcome.payload.compared;
      errors += outcome.payload.errors;
      sampling.add_magnitude(outcome.sampling_error_ui, where);
      if (!outcome.payload.sync_found) {
        ++missed_sync;
        note("no sync byte in the bytes delivered, " + where);
      } else if (outcome.payload.errors) {
        note(std::to_string(outcome.payload.errors) + " payload errors, " + where);
      }
      if (!outcome.reached_data) {
        ++missed_data;
        note("the logic never reached DATA, " + where);
      }
    }
    if (result.stop_violations) {
      stop_violations += result.stop_violations;
      note("in STOP " + result.first_stop_violation);
    }
  }
  void note(const std::string& text) {
    if (first_problem.empty()) first_problem = text;
  }
};

// The checks every case shares once training is over.
void judge(Verdict& verdict, const Bench& bench, const Tally& tally, const std::vector<int>& healthy) {
  for (int lane : healthy) {
    if (bench.failed(lane)) verdict.fail("lane " + std::to_string(lane) + " marked failed");
    else if (!bench.trained(lane)) verdict.fail("lane " + std::to_string(lane) + " not trained");
  }
  if (!tally.first_problem.empty()) verdict.fail(tally.first_problem);
  if (tally.bits == 0) verdict.fail("no payload bit compared");
  double worst = tally.sampling.value();
  if (std::isnan(worst)) verdict.fail("no sampling error measured");
  else if (worst > sampling_limit_ui) {
    std::ostringstream text;
    text << "sampling error " << worst << " UI at " << tally.sampling.at;
    verdict.fail(text.str());
  }
  if (bench.code_changes_while_clocked) verdict.fail("code changed with the clock running, first " + bench.first_clocked_change);
}

std::string figures(const Tally& tally) {
  std::ostringstream text;
  text.precision(4);
  text << "bits " << tally.bits << ", errors " << tally.errors << ", worst sampling error " << tally.sampling.value() << " UI";
  return text.str();
}

// Lane status register: flags in bits 7:0, failed in bit 13, trained in bit 14
std::string lane_status(Bench& bench) {
  std::string text = "flags";
  for (int lane = 0; lane < lanes; ++lane) {
    uint32_t status = bench.read_register(register_lane_base + 8 * lane);
    char part[32];
    std::snprintf(part, sizeof part, " %d:%02x", lane, status & 0xFF);
    text += part;
  }
  return text;
}

struct CaseRun {
  Verdict verdict;
  std::string detail;
};

// False, with the reason in the run, when training did not settle or a healthy lane failed in it.
bool training_done(Bench& bench, int used, const std::vector<int>& healthy, CaseRun& run) {
  if (used < 0) run.verdict.fail("lanes not settled after " + std::to_string(training_burst_limit) + " training bursts");
  for (int lane : healthy)
    if (bench.failed(lane)) run.verdict.fail("lane " + std::to_string(lane) + " failed in training");
  if (run.verdict.pass) return true;
  run.detail = lane_status(bench);
  return false;
}

// Train with the given setup, then run bursts and judge the healthy lanes.
CaseRun train_and_run(Setup setup, const std::vector<int>& healthy, int bursts, const BurstPlan& plan = BurstPlan()) {
  CaseRun run;
  Bench bench(setup);
  int used = train(bench, training_plan());
  if (!training_done(bench, used, healthy, run)) return run;
  Tally tally;
  for (int burst = 0; burst < bursts; ++burst) tally.add(bench.burst(plan), burst);
  judge(run.verdict, bench, tally, healthy);
  char eye[48];
  std::snprintf(eye, sizeof eye, ", model eye %.1f mV", bench.receiver().eye_height_mv());
  run.detail = "trained in " + std::to_string(used) + " bursts, " + figures(tally) + eye + ", " + lane_status(bench);
  return run;
}

const std::vector<int> every_lane = {0, 1, 2, 3};

// cases

CaseRun case_bursts_in_stop(const Options& options) {
  Setup setup = base(options);
  setup.lane_skew_ps = {0, 0, 0, 0};
  BurstPlan plan;
  plan.gap_ps = 2e6;
  return train_and_run(setup, every_lane, 8, plan);
}

CaseRun case_lane_skews(const Options& options) {
  Setup setup = base(options);
  return train_and_run(setup, every_lane, 8);
}

CaseRun case_phase_sweep(const Options& options) {
  CaseRun total;
  int points = 8;
  for (int point = 0; point < points; ++point) {
    Setup setup = base(options);
    setup.phase_ps = 125.0 * point / points;
    setup.seed = 100 + point;
    CaseRun run = train_and_run(setup, every_lane, 3);
    if (!run.verdict.pass) {
      std::ostringstream text;
      text << "phase " << setup.phase_ps << " ps: " << run.verdict.why;
      total.verdict.fail(text.str());
    }
  }
  total.detail = std::to_string(points) + " phases over one UI";
  return total;
}

CaseRun case_ctle_tail(const Options& options) {
  Setup setup = base(options);
  // A low doublet (zero at 800 MHz, pole at 600 MHz) adds a tail of a quarter of the step that settles
  // over about two UI.
  setup.adjust = [](ermin::Parameters& parameters) {
    parameters.ctle_zeros_hz.push_back(0.8e9);
    parameters.ctle_poles_hz.push_back(0.6e9);
  };
  return train_and_run(setup, every_lane, 8);
}

ermin::Conditions supply_ramp(double time_ps, double low, double high, double sweep_ms, double start, double temperature) {
  double span = high - low;
  double position = (start - low) + span * (time_ps * 1e-9) / sweep_ms;
  double folded = std::fmod(position, 2 * span);
  double vdd = folded <= span ? low + folded : high - (folded - span);
  return {vdd, temperature};
}

// The supply sweeps 0.665 to 0.735 V and back at the specification's fastest rate, 70 mV in 1 ms.
CaseRun case_fast_drift(const Options& options) {
  Setup setup = base(options);
  double drift_from = -1;
  setup.conditions = [&](double time_ps) {
    if (drift_from < 0) return ermin::Conditions{0.665, 25};
    return supply_ramp(time_ps - drift_from, 0.665, 0.735, 1.0, 0.665, 25);
  };
  setup.conditions_step_ps = 2e5;
  CaseRun run;
  Bench bench(setup);
  int used = train(bench, training_plan());
  if (!training_done(bench, used, every_lane, run)) return run;
  drift_from = bench.now_ps();
  BurstPlan plan;
  plan.payload_bytes = 1024;
  Tally tally;
  for (int burst = 0; burst < 100; ++burst) {
    tally.add(bench.burst(plan), burst);
    double next = drift_from + (burst + 1) * 20e6;
    if (bench.now_ps() < next) bench.idle(next - bench.now_ps());
  }
  judge(run.verdict, bench, tally, every_lane);
  run.detail = "2 ms, supply up and down its range, " + figures(tally);
  return run;
}

CaseRun case_single_drift(const Options& options) {
  Setup setup = base(options);
  for (int lane = 1; lane < lanes; ++lane) setup.lane[lane].enters_hs = false;
  double drift_from = -1;
  setup.conditions = [&](double time_ps) {
    if (drift_from < 0) return ermin::Conditions{0.665, 25};
    return supply_ramp(time_ps - drift_from, 0.665, 0.735, 1.0, 0.665, 25);
  };
  setup.conditions_step_ps = 2e5;
  CaseRun run;
  Bench bench(setup);
  int used = train(bench, training_plan());
  if (!training_done(bench, used, std::vector<int>{0}, run)) return run;
  drift_from = bench.now_ps();
  BurstPlan plan;
  plan.payload_bytes = 1024;
  Tally tally;
  for (int burst = 0; burst < 100; ++burst) {
    tally.add(bench.burst(plan), burst);
    double next = drift_from + (burst + 1) * 20e6;
    if (bench.now_ps() < next) bench.idle(next - bench.now_ps());
  }
  judge(run.verdict, bench, tally, std::vector<int>{0});
  run.detail = "2 ms, supply up and down its range, " + figures(tally);
  return run;
}

CaseRun case_failed_lanes(const Options& options) {
  Setup setup = base(options);
  setup.lane[1].stuck_sampler = true;
  setup.lane[3].enters_hs = false;
  CaseRun run;
  Bench bench(setup);
  int used = train(bench, training_plan());
  if (!training_done(bench, used, {0, 2}, run)) return run;
  if (!bench.failed(1)) run.verdict.fail("lane 1, whose calibration cannot succeed, is not marked failed");
  if (!bench.failed(3)) run.verdict.fail("lane 3, which never enters HS, is not marked failed");
  Tally tally;
  for (int burst = 0; burst < 8; ++burst) tally.add(bench.burst(BurstPlan()), burst);
  judge(run.verdict, bench, tally, {0, 2});
  run.detail = "settled in " + std::to_string(used) + " bursts, " + figures(tally);
  return run;
}

CaseRun case_lp_skew(const Options& options) {
  Setup setup = base(options);
  for (auto& lane : setup.lane) lane.lp_skew_ps = 2000;
  setup.lane[2].lp_skew_ps = -2000;
  return train_and_run(setup, every_lane, 8);
}

CaseRun case_aborted_entry(const Options& options) {
  Setup setup = base(options);
  CaseRun run;
  Bench bench(setup);
  int used = train(bench, training_plan());
  if (!training_done(bench, used, every_lane, run)) return run;
  BurstPlan abort;
  abort.abort[0] = true;
  Tally tally;
  tally.add(bench.burst(abort), 0);
  for (int burst = 1; burst < 4; ++burst) tally.add(bench.burst(BurstPlan()), burst);
  judge(run.verdict, bench, tally, every_lane);
  run.detail = "lane 0 aborted after LP-01, " + figures(tally);
  return run;
}

CaseRun case_phase_skew(const Options& options) {
  Setup setup = base(options);
  setup.adjust = [](ermin::Parameters& parameters) { parameters.phase_skew_sigma_ps = 0; };
  setup.data_phase_skew_ps = {15, 15, 15, 15};
  setup.edge_phase_skew_ps = {-5, -5, -5, -5};
  return train_and_run(setup, every_lane, 8);
}

const std::string& ff_cold(const Options& options) {
  if (options.parameters_ff_cold.empty()) throw std::runtime_error("no ff_cold model parameters given");
  return options.parameters_ff_cold;
}

CaseRun case_ff_cold_failed_lane(const Options& options) {
  Setup setup = base(options);
  setup.parameters = ff_cold(options);
  setup.lane[0].stuck_sampler = true;
  setup.data_phase_skew_ps = {0, 0, 15, 0};
  setup.edge_phase_skew_ps = {0, 0, 15, 0};
  return train_and_run(setup, {1, 2, 3}, 8);
}

// shared E1 from the edges register, bits 8:0
int edge_first(Bench& bench) { return int(bench.read_register(register_edges) & 0x1FF); }

// After training the clock path gets shorter at 100 ps/ms, with bursts every 2 us so the loop gets a
// step in every burst. That walks E1 and E2 up the line until E2 enters the top guard. The drift turns
// 0.3 ms after the first move (or after 2.5 ms without one) and comes back for as long as it went, so
// the pair may move back once but must not move to and fro.
CaseRun case_end_guard(const Options& options) {
  Setup setup = base(options);
  setup.parameters = ff_cold(options);
  double drift_from = -1, turn = 2.5e9, rate = -100.0 / 1e9;
  setup.clock_drift_ps = [&](double time_ps) {
    if (drift_from < 0) return 0.0;
    double elapsed = time_ps - drift_from;
    double going = std::min(elapsed, turn), coming = std::max(0.0, elapsed - turn);
    return rate * (going - coming);
  };
  CaseRun run;
  Bench bench(setup);
  if (!training_done(bench, train(bench, training_plan()), every_lane, run)) return run;
  int first = edge_first(bench);
  drift_from = bench.now_ps();
  BurstPlan plan;
  plan.gap_ps = 600000;
  MoveCounter moves(40);
  moves.code(bench.codes().coded);
  Tally tally;
  while (bench.now_ps() < drift_from + 2 * turn) {
    tally.add(bench.burst(plan), int(tally.bursts));
    moves.code(bench.codes().coded);
    if (moves.moves == 1 && bench.now_ps() - drift_from < turn - 0.3e9) turn = bench.now_ps() - drift_from + 0.3e9;
  }
  judge(run.verdict, bench, tally, every_lane);
  if (moves.moves < 1) run.verdict.fail("the pair never reached a guard");
  if (moves.returns > 1) run.verdict.fail(std::to_string(moves.returns) + " moves back");
  char drift[64];
  std::snprintf(drift, sizeof drift, ", drift turned at %.0f ps", rate * turn);
  run.detail = "E1 " + std::to_string(first) + " to " + std::to_string(edge_first(bench)) + drift + ", " +
               std::to_string(moves.moves) + " moves, " + std::to_string(moves.returns) + " back, " + figures(tally);
  return run;
}

// Timing localparams of rtl/ermin_pkg.sv, the numbers the lane bench also reads
std::map<std::string, int> package_timing(const Options& options) {
  if (options.package.empty()) throw std::runtime_error("no package file given (--package)");
  std::ifstream file(options.package);
  if (!file) throw std::runtime_error("cannot read " + options.package);
  std::map<std::string, int> values;
  std::regex pattern(R"(localparam\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+)\s*;)");
  std::string line;
  std::smatch match;
  while (std::getline(file, line))
    if (std::regex_search(line, match, pattern)) values[match[1]] = std::stoi(match[2]);
  for (const char* name : {"LP_SYNC_STAGES", "LP_FILTER_WORDS_RESET", "GATE_DELAY_WORDS_RESET", "DIV_RESET_AFTER_GATE_WORDS",
                           "EDGE_VOTE_WORDS_RESET"})
    if (!values.count(name)) throw std::runtime_error(std::string("no ") + name + " in " + options.package);
  return values;
}

// Enable changes of one burst after training, in words after lane 0's REQUEST entry (its ctle_en
// rise), against the timing table. Each LP state change is checked within one word, because it
// arrives between word edges.
CaseRun case_enable_timing(const Options& options) {
  auto timing = package_timing(options);
  Setup setup = base(options);
  CaseRun run;
  Bench bench(setup);
  train(bench, training_plan());
  bench.start_enable_log();
  bench.burst(BurstPlan());
  double word = setup.wclk_period_ps;
  std::map<std::string, double> first;
  for (const auto& change : bench.enable_log) {
    if (verbose) std::printf("  %.3f ns %s %d\n", change.time_ps * 1e-3, change.name.c_str(), change.value);
    std::string key = change.name + (change.value ? "_rise" : "_fall");
    if (!first.count(key)) first[key] = change.time_ps;
  }
  auto words = [&](const std::string& from, const std::string& to) {
    if (!first.count(from) || !first.count(to)) {
      run.verdict.fail("no " + (first.count(from) ? to : from) + " in the burst");
      return -1000L;
    }
    return std::lround((first[to] - first[from]) / word);
  };
  auto expect = [&](const std::string& what, long measured, long wanted) {
    if (measured != wanted && measured != -1000L)
      run.verdict.fail(what + " after " + std::to_string(measured) + " words, not " + std::to_string(wanted));
  };
  expect("gate_en rise", words("ctle_en_rise", "gate_en_rise"), timing["GATE_DELAY_WORDS_RESET"]);
  expect("div_rstb rise", words("ctle_en_rise", "div_rstb_rise"), 1);
  expect("bias_en rise", words("ctle_en_rise", "bias_en_rise"), 0);
  expect("clkrx_en rise", words("ctle_en_rise", "clkrx_en_rise"), 0);
  expect("div_rstb fall", words("gate_en_fall", "div_rstb_fall"), timing["DIV_RESET_AFTER_GATE_WORDS"]);
  expect("dtap_en rise", words("div_rstb_fall", "dtap_en_rise"), 1);
  expect("etap_en rise", words("div_rstb_fall", "etap_en_rise"), 1);
  expect("gate_en fall", words("ctle_en_fall", "gate_en_fall"), 0);
  expect("clkrx_en fall", words("gate_en_fall", "clkrx_en_fall"), 1);
  expect("bias_en fall", words("gate_en_fall", "bias_en_fall"), 1);
  // each LP state is accepted LP_SYNC_STAGES - 1 + LP_FILTER_WORDS_RESET words after the first word
  // edge that follows its arrival
  auto lp = bench.lane0_lp_ps();
  double least = timing["LP_SYNC_STAGES"] - 1 + timing["LP_FILTER_WORDS_RESET"];
  const char* states[4] = {"ctle_en_rise", "term_en_rise", "ddes_en_rise", "ctle_en_fall"};
  const char* lines[4] = {"LP-01", "LP-10", "LP-00", "LP-11"};
  for (int index = 0; index < 4 && lp.size() == 4; ++index) {
    if (!first.count(states[index])) {
      run.verdict.fail(std::string("no ") + states[index] + " in the burst");
      continue;
    }
    double accepted = (first[states[index]] - lp[index]) / word;
    if (accepted < least - 0.01 || accepted > least + 1.01) {
      char text[120];
      std::snprintf(text, sizeof text, "%s taken %.2f words after it arrived, not %g to %g", lines[index], accepted, least,
                    least + 1);
      run.verdict.fail(text);
    }
  }
  if (lp.size() != 4) run.verdict.fail("lane 0 did not run a whole burst");
  // The edge tap and its DESER close together EDGE_VOTE_WORDS_RESET words after the sync byte is
  // found, which the model's bytes, the gearbox and the aligner delay by about 8 words from the
  // sync byte's last bit at the pads.
  BurstPlan plan;
  double after = NAN;
  if (lp.size() == 4 && first.count("etap_en_fall") && first.count("edes_en_fall")) {
    double sync_end = lp[2] + plan.prepare_ps + (plan.zero_bytes * 8 + 8) * 125.0;
    after = (first["etap_en_fall"] - sync_end) / word;
    double least = timing["EDGE_VOTE_WORDS_RESET"] + 4;
    if (after < least || after > least + 8) {
      char text[120];
      std::snprintf(text, sizeof text, "etap_en fell %.1f words after the sync byte, not %g to %g", after, least, least + 8);
      run.verdict.fail(text);
    }
    if (std::lround((first["edes_en_fall"] - first["etap_en_fall"]) / word) != 0) run.verdict.fail("edes_en and etap_en fell apart");
  } else {
    run.verdict.fail("no etap_en or edes_en fall in the burst");
  }
  char edge[64];
  std::snprintf(edge, sizeof edge, ", edge tap closes %.1f words after the sync byte", after);
  run.detail = "gate " + std::to_string(words("ctle_en_rise", "gate_en_rise")) + " words after REQUEST, div_rstb falls " +
               std::to_string(words("gate_en_fall", "div_rstb_fall")) + " words after the gate" + edge;
  return run;
}

// A START written k words after the clock gate closes, for k from 0 to 40, lands at every point of
// the update, which takes at most 40 words from the strobe on the word after the gate closes.
// Retraining must run CAL for at least one burst and find the sampler trims again, where a stale
// apply in CAL would end it at once with every trim at 0.
constexpr int start_race_words = update_words_limit;

CaseRun case_start_race(const Options& options) {
  CaseRun total;
  int worst_zeros = 0, fewest_cal = training_burst_limit, inside = 0;
  for (int k = 0; k <= start_race_words; ++k) {
    Setup setup = base(options);
    Bench bench(setup);
    CaseRun first;
    if (!training_done(bench, train(bench, training_plan()), every_lane, first)) {
      total.verdict.fail("k = " + std::to_string(k) + ", first training: " + first.verdict.why);
      continue;
    }
    Codes before = bench.codes();
    // A gap of minus one LP period ends the burst as the lanes leave HS, before the gate closes, so
    // the bench sees the gate fall to within a word.
    BurstPlan quick;
    quick.lp_ps = 12000;
    quick.gap_ps = -quick.lp_ps;
    bench.burst(quick);
    int open_words = 0;
    while (bench.gate_open() && open_words < 200) {
      bench.step_word();
      ++open_words;
    }
    if (open_words == 0 || open_words >= 200) {
      total.verdict.fail("k = " + std::to_string(k) + ": the gate's fall was not seen after the burst");
      continue;
    }
    for (int word = 0; word < k; ++word) bench.step_word();
    inside += bench.sequencer_step() != 0;
    bench.write_register(register_control, 1);
    // a stale apply would come within the update's 40 words, long before the next burst opens the gate
    for (int word = 0; word < 16; ++word) bench.step_word();
    int cal_bursts = 0, count = 0;
    while (count < training_burst_limit && !bench.settled()) {
      if ((bench.read_register(register_status) & 0x7) == train_phase_cal) ++cal_bursts;
      bench.burst(training_plan());
      ++count;
    }
    Codes after = bench.codes();
    int zeros_before = 0, zeros_after = 0;
    for (int lane = 0; lane < lanes; ++lane)
      for (int phase = 0; phase < 4; ++phase) {
        zeros_before += (before.lane[lane].sampler_trim[phase] & 15) == 0;
        zeros_after += (after.lane[lane].sampler_trim[phase] & 15) == 0;
      }
    worst_zeros = std::max(worst_zeros, zeros_after - zeros_before);
    fewest_cal = std::min(fewest_cal, cal_bursts);
    std::string where = "k = " + std::to_string(k) + ": ";
    if (!bench.settled()) total.verdict.fail(where + "retraining did not settle");
    for (int lane = 0; lane < lanes; ++lane)
      if (bench.failed(lane) || !bench.trained(lane)) total.verdict.fail(where + "lane " + std::to_string(lane) + " not retrained");
    if (cal_bursts < 1) total.verdict.fail(where + "CAL ended before its first burst");
    if (zeros_after > zeros_before + 2)
      total.verdict.fail(where + std::to_string(zeros_after) + " of 16 sampler trims at 0 after retraining, " +
                         std::to_string(zeros_before) + " before");
  }
  total.detail = "START 0 to " + std::to_string(start_race_words) + " words after the gate closes, " + std::to_string(inside) +
                 " of them while the update ran, fewest CAL bursts " + std::to_string(fewest_cal) +
                 ", at most " + std::to_string(worst_zeros) + " more zero trims than before";
  return total;
}

// EDGE_VOTE_WORDS written as 255 must load its cap, so that the edge tap closes about as many words
// after the sync byte as enable_timing finds for the reset value, and the lanes still track.
CaseRun case_edge_vote_cap(const Options& options) {
  auto values = package_timing(options);
  if (!values.count("EDGE_VOTE_WORDS_MAX")) throw std::runtime_error("no EDGE_VOTE_WORDS_MAX in " + options.package);
  int cap = values["EDGE_VOTE_WORDS_MAX"];
  Setup setup = base(options);
  setup.writes.push_back({register_edge_vote_words, 255});
  CaseRun run;
  Bench bench(setup);
  if (!training_done(bench, train(bench, training_plan()), every_lane, run)) return run;
  int loaded = int(bench.read_register(register_edge_vote_words));
  if (loaded != cap) run.verdict.fail("255 written loads " + std::to_string(loaded) + ", not " + std::to_string(cap));
  BurstPlan plan;
  plan.payload_bytes = 1024;
  bench.start_enable_log();
  Tally tally;
  tally.add(bench.burst(plan), 0);
  auto lp = bench.lane0_lp_ps();
  double after = NAN;
  for (const auto& change : bench.enable_log) {
    if (change.name == "etap_en" && !change.value && lp.size() == 4) {
      after = (change.time_ps - (lp[2] + plan.prepare_ps + (plan.zero_bytes * 8 + 8) * 125.0)) / setup.wclk_period_ps;
      break;
    }
  }
  if (std::isnan(after)) run.verdict.fail("no etap_en fall in the burst");
  else if (after < cap + 4 || after > cap + 12) {
    char text[96];
    std::snprintf(text, sizeof text, "etap_en fell %.1f words after the sync byte, not %d to %d", after, cap + 4, cap + 12);
    run.verdict.fail(text);
  }
  for (int burst = 1; burst < 8; ++burst) tally.add(bench.burst(plan), burst);
  judge(run.verdict, bench, tally, every_lane);
  char text[96];
  std::snprintf(text, sizeof text, "255 written loads %d, edge tap closes %.1f words after the sync byte, ", loaded, after);
  run.detail = text + figures(tally);
  return run;
}

// Sixteen clock-to-data phases over one UI, with one lane alone or with four matched lanes, where a
// lane's data sample can sit on a crossing after the edge sweep.
CaseRun phase_sweep_of(const Options& options, const std::vector<int>& healthy, bool single, bool matched) {
  CaseRun total;
  int points = 16;
  int fails = 0;
  std::ostringstream text;
  for (int point = 0; point < points; ++point) {
    Setup setup = base(options);
    if (matched) setup.lane_skew_ps = {0, 0, 0, 0};
    if (single) for (int lane = 1; lane < lanes; ++lane) setup.lane[lane].enters_hs = false;
    setup.phase_ps = 125.0 * point / points;
    setup.seed = 200 + point;
    CaseRun run = train_and_run(setup, healthy, 3);
    if (verbose) std::printf("  phase %.2f ps: %s | %s\n", setup.phase_ps, run.verdict.pass ? "pass" : run.verdict.why.c_str(),
                             run.detail.c_str());
    if (!run.verdict.pass) {
      ++fails;
      total.verdict.fail("phase " + std::to_string(setup.phase_ps) + ": " + run.verdict.why);
    }
  }
  total.detail = std::to_string(fails) + " of " + std::to_string(points) + " phases failed";
  return total;
}
CaseRun case_single_lane_sweep(const Options& options) { return phase_sweep_of(options, {0}, true, false); }
CaseRun case_matched_sweep(const Options& options) { return phase_sweep_of(options, every_lane, false, true); }

// Lane 2's pads and LP signalling work, but its HS bits hold one level from the leader to the trail.
// Every burst opens with 40 ns of LP-00 before the leader, which the samplers take as a differential
// zero for about 17 words of SYNC, so their offsets and noise decide those bits and no bench-fed zero
// precedes the stuck level. HS_SETTLE covers those words and the 4 that the gearbox held, with three
// to spare. Lane 2 must fail alone, and the others must train within 256 bursts and carry PRBS7
// without error.
constexpr double stuck_prepare_ps = 40000;
constexpr uint32_t stuck_settle_words = 24;
constexpr int stuck_lane = 2;
constexpr int burst_timeout_bursts = 256;
constexpr uint32_t flag_no_pair = 1u << 0;
constexpr uint32_t failing_flags = 0x87;                 // no pair, trim, time-out, no eye

// Lane 2 stuck at level, trained with one plan and then judged over 8 bursts of another. A check
// after training may fail the run and adds its note to the detail.
using TrainedCheck = std::function<std::string(Bench&, Verdict&)>;

CaseRun stuck_lane_in(Setup setup, int level, const BurstPlan& training, const BurstPlan& plan,
                      const TrainedCheck& check = nullptr) {
  setup.lane[stuck_lane].stuck_hs = level;
  const std::vector<int> healthy = {0, 1, 3};
  CaseRun run;
  Bench bench(setup);
  bench.reset();
  int used = -1, failed_at = -1;
  for (int count = 1; count <= training_burst_limit && used < 0; ++count) {
    BurstResult result = bench.burst(training);
    trace(bench, result, count);
    if (failed_at < 0 && bench.failed(stuck_lane)) failed_at = count;
    if (bench.settled()) used = count;
  }
  std::string flags = lane_status(bench);
  if (!training_done(bench, used, healthy, run)) return run;
  if (used > burst_timeout_bursts) run.verdict.fail("training took " + std::to_string(used) + " bursts");
  std::string name = "lane " + std::to_string(stuck_lane);
  uint32_t status = bench.read_register(register_lane_base + 8 * stuck_lane);
  if (!bench.failed(stuck_lane)) run.verdict.fail(name + ", whose HS data is stuck, is not marked failed");
  else if (!(status & flag_no_pair) || (status & failing_flags & ~flag_no_pair))
    run.verdict.fail(name + " failed for another reason than its data, " + flags);
  std::string note = check ? ", " + check(bench, run.verdict) : "";

  Tally tally;
  for (int burst = 0; burst < 8; ++burst) tally.add(bench.burst(plan), burst);
  judge(run.verdict, bench, tally, healthy);
  run.detail = name + " failed at burst " + std::to_string(failed_at) + ", the others trained in " + std::to_string(used) +
               " bursts, " + figures(tally) + ", " + flags + note;
  return run;
}

CaseRun stuck_lane_of(const Options& options, int level, int training_bytes = 256, bool lp00_first = true) {
  Setup setup = base(options);
  if (lp00_first) setup.writes.push_back({register_hs_settle, stuck_settle_words});
  BurstPlan training = training_plan();
  training.payload_bytes = training_bytes;
  BurstPlan plan;
  if (lp00_first) {
    training.prepare_ps = stuck_prepare_ps;
    plan.prepare_ps = stuck_prepare_ps;
  }
  return stuck_lane_in(setup, level, training, plan);
}
CaseRun case_stuck_at_0(const Options& options) { return stuck_lane_of(options, 0); }
CaseRun case_stuck_at_1(const Options& options) { return stuck_lane_of(options, 1); }

// Training bursts of 90 bytes, the leader starting at LP-00 and HS_SETTLE at reset. Such a burst
// holds fewer constant words than SYNC_TIMEOUT, so a rule on the length of a constant run misses
// the stuck lane.
CaseRun case_stuck_short_0(const Options& options) { return stuck_lane_of(options, 0, 90, false); }
CaseRun case_stuck_short_1(const Options& options) { return stuck_lane_of(options, 1, 90, false); }

// Lane 2 stuck at 0, 40 ns of LP-00 before every leader and HS_SETTLE at reset, with lane 2's data
// samplers set 0.72 of a trim step above and below zero. A search from such an offset halves back to
// code +1 or -1, whose imbalance points to 0, and its single steps stop at 0 as the imbalance turns,
// so the offsets stay as the residuals, of opposite sign and 1.2 times the 2 mV noise at tt. LP-00
// then gives the even sampler mostly zeros and the odd one mostly ones. At tt every word of SYNC
// decided on LP-00 holds both levels, and 15 or 16 of them a burst follow the settle words, against
// the 20 below which the stuck rule fails the lane.
constexpr double opposite_offset_steps = 0.72;

CaseRun case_stuck_opposite_offsets(const Options& options) {
  Setup setup = base(options);
  const ermin::Parameters parameters = ermin::load_parameters(setup.parameters);
  double step_mv = parameters.sampler_trim_step_mv, noise_mv = parameters.sampler_noise_mv;
  double offset_mv = opposite_offset_steps * step_mv;
  setup.lane[stuck_lane].sampler_offset_mv[0] = offset_mv;
  setup.lane[stuck_lane].sampler_offset_mv[1] = -offset_mv;
  BurstPlan training = training_plan();
  BurstPlan plan;
  training.prepare_ps = stuck_prepare_ps;
  plan.prepare_ps = stuck_prepare_ps;
  auto residuals = [=](Bench& bench, Verdict& verdict) {
    const ermin::LaneCodes codes = bench.codes().lane[stuck_lane];
    double even = bench.receiver().threshold_mv(stuck_lane, 0, codes.sampler_trim[0]);
    double odd = bench.receiver().threshold_mv(stuck_lane, 1, codes.sampler_trim[1]);
    char text[96];
    std::snprintf(text, sizeof text, "lane %d residuals %+.2f and %+.2f mV", stuck_lane, even, odd);
    if (!(even > noise_mv && odd < -noise_mv)) verdict.fail(std::string(text) + ", not of opposite sign beyond the noise");
    return std::string(text);
  };
  return stuck_lane_in(setup, 0, training, plan, residuals);
}

// Train with one plan for training and after it, then judge every lane that trained. A lane may
// instead fail with a flag unless every lane must train.
CaseRun train_or_flag(Setup setup, const BurstPlan& plan, bool must_train) {
  CaseRun run;
  Bench bench(setup);
  bench.reset();
  int used = -1;
  for (int count = 1; count <= training_burst_limit && used < 0; ++count) {
    BurstResult result = bench.burst(plan);
    trace(bench, result, count);
    if (bench.settled()) used = count;
  }
  std::string flags = lane_status(bench);
  if (used < 0) run.verdict.fail("lanes not settled after " + std::to_string(training_burst_limit) + " training bursts");
  std::vector<int> trained;
  for (int lane = 0; lane < lanes; ++lane) {
    uint32_t status = bench.read_register(register_lane_base + 8 * lane);
    if (!bench.failed(lane)) trained.push_back(lane);
    else if (must_train) run.verdict.fail("lane " + std::to_string(lane) + " failed in training");
    else if ((status & 0xFF) == 0) run.verdict.fail("lane " + std::to_string(lane) + " failed without a flag");
  }
  if (!run.verdict.pass || trained.empty()) {
    run.detail = flags;
    return run;
  }
  Tally tally;
  for (int burst = 0; burst < 8; ++burst) tally.add(bench.burst(plan), burst);
  judge(run.verdict, bench, tally, trained);
  run.detail = "trained in " + std::to_string(used) + " bursts, " + figures(tally) + ", " + flags;
  return run;
}

// Leaders of 12 to 24 bytes from LP-00 at three burst start sequences. Every lane trains within
// 0.1 UI or fails with a flag, and from the shortest leader that the logic accepts every lane trains.
constexpr int shortest_leader_bytes = 18;

CaseRun case_short_leader(const Options& options) {
  CaseRun total;
  int trained = 0, runs = 0;
  for (int leader = 12; leader <= 24; ++leader) {
    for (int seed = 1; seed <= 3; ++seed) {
      Setup setup = base(options);
      setup.seed = 300 + seed;
      BurstPlan plan = training_plan();
      plan.zero_bytes = leader;
      CaseRun run = train_or_flag(setup, plan, leader >= shortest_leader_bytes);
      ++runs;
      if (verbose) std::printf("  leader %d seed %d: %s | %s\n", leader, seed, run.verdict.pass ? "pass" : run.verdict.why.c_str(),
                               run.detail.c_str());
      if (run.verdict.pass && run.detail.rfind("trained", 0) == 0) ++trained;
      if (!run.verdict.pass)
        total.verdict.fail("leader " + std::to_string(leader) + " bytes, seed " + std::to_string(seed) + ": " + run.verdict.why +
                           "; " + run.detail);
    }
  }
  total.detail = std::to_string(trained) + " of " + std::to_string(runs) + " runs trained, the others failed with a flag";
  return total;
}

// 40 ns of LP-00 before the leader with HS_SETTLE at reset, so the samplers' decisions on LP-00
// reach the aligner in every burst, at four burst start sequences. Each lane trains within 0.1 UI
// or fails with a flag.
CaseRun case_lp00_reset_settle(const Options& options) {
  CaseRun total;
  int trained = 0, runs = 4;
  for (int seed = 1; seed <= runs; ++seed) {
    Setup setup = base(options);
    setup.seed = seed;
    BurstPlan plan = training_plan();
    plan.prepare_ps = stuck_prepare_ps;
    CaseRun run = train_or_flag(setup, plan, false);
    if (verbose) std::printf("  seed %d: %s | %s\n", seed, run.verdict.pass ? "pass" : run.verdict.why.c_str(), run.detail.c_str());
    if (run.verdict.pass && run.detail.rfind("trained", 0) == 0) ++trained;
    if (!run.verdict.pass) total.verdict.fail("seed " + std::to_string(seed) + ": " + run.verdict.why + "; " + run.detail);
  }
  total.detail = std::to_string(trained) + " of " + std::to_string(runs) + " start sequences trained";
  return total;
}

// A trail of 140 bytes, longer than SYNC_TIMEOUT, in every burst. Every lane trains.
CaseRun case_long_trail(const Options& options) {
  BurstPlan plan = training_plan();
  plan.trail_bytes = 140;
  return train_or_flag(base(options), plan, true);
}

// codes that the sequencer's shadows drive
bool same_codes(const Codes& one, const Codes& other) {
  if (one.coded != other.coded || one.codee != other.codee) return false;
  for (int lane = 0; lane < lanes; ++lane) {
    const auto& mine = one.lane[lane];
    const auto& theirs = other.lane[lane];
    if (mine.deskew_data != theirs.deskew_data || mine.deskew_edge != theirs.deskew_edge) return false;
    for (int phase = 0; phase < 4; ++phase)
      if (mine.phase_trim[phase] != theirs.phase_trim[phase]) return false;
  }
  return true;
}

std::string codes_text(const Codes& codes) {
  std::string text = "coded " + std::to_string(codes.coded) + ", codee " + std::to_string(codes.codee) + ", deskews";
  for (int lane = 0; lane < lanes; ++lane) text += " " + std::to_string(codes.lane[lane].deskew_data);
  return text;
}

// Each opening of the clock gate and the sequencer's update after it, seen at every word. The
// update strobe comes on the word after the gate's fall, and an update's length runs from the
// strobe to the word on which the step is idle again. The shadows take a finished update's codes on
// the word after the fall, or on the words after it while the step is idle.
struct UpdateWatch {
  struct Opening {
    int step_at_rise = 0;
    long long rise_word = 0, fall_word = 0;
    double rise_ps = 0;
    Codes at_rise, at_fall, loaded;
    bool closed = false, loaded_idle = false;
    int update_words = -1;
  };
  std::vector<Opening> openings;
  long long word = 0, fall_word = -1;
  bool gate = false, running = false;
  size_t measured = 0;                            // the opening whose update is being timed, plus one

  void watch(Bench& bench) {
    ++word;
    bool open = bench.gate_open();
    int step = bench.sequencer_step();
    if (open && !gate) {
      Opening opening;
      opening.step_at_rise = step;
      opening.rise_word = word;
      opening.rise_ps = bench.now_ps();
      opening.at_rise = bench.codes();
      openings.push_back(opening);
    }
    if (!open && gate && !openings.empty()) {
      openings.back().closed = true;
      openings.back().at_fall = bench.codes();
      openings.back().fall_word = word;
      fall_word = word;
      measured = openings.size();
      running = false;
    }
    gate = open;
    if (!measured) return;
    long long since = word - fall_word;
    Opening& opening = openings[measured - 1];
    if (since == 1) {
      opening.loaded_idle = step == 0;
      opening.loaded = bench.codes();
    } else if (since > 1 && step != 0) {
      running = true;
    } else if (since > 1 && running) {
      opening.update_words = int(since - 1);
      measured = 0;
    }
  }

  int busy_rises(std::string& first) const {
    int count = 0;
    for (const Opening& opening : openings) {
      if (opening.step_at_rise == 0) continue;
      if (count++ == 0)
        first = "step " + std::to_string(opening.step_at_rise) + " at " + std::to_string(opening.rise_ps / 1e3) + " ns";
    }
    return count;
  }
  // the number of updates timed, and their shortest and longest
  int lengths(int& shortest, int& longest) const {
    int updates = 0;
    for (const Opening& opening : openings) {
      if (opening.update_words < 0) continue;
      shortest = updates ? std::min(shortest, opening.update_words) : opening.update_words;
      longest = updates ? std::max(longest, opening.update_words) : opening.update_words;
      ++updates;
    }
    return updates;
  }
};

// LP-11 of lane 0 from the end of its last trail to its next LP-01
struct ExitMeter {
  double trail_end_ps = NAN, shortest_ps = INFINITY, longest_ps = 0, last_ps = NAN;
  void burst(const Bench& bench) {
    auto changes = bench.lane0_lp_ps();
    last_ps = NAN;
    if (changes.size() != 4) {
      trail_end_ps = NAN;
      return;
    }
    if (!std::isnan(trail_end_ps)) {
      last_ps = changes.front() - trail_end_ps;
      shortest_ps = std::min(shortest_ps, last_ps);
      longest_ps = std::max(longest_ps, last_ps);
    }
    trail_end_ps = changes.back();
  }
};

// The data lanes' LP-11 lasts through the clock lane's trail after them (one LP period), the gap and
// the clock lane's lead before their LP-01, here 100 ns with the start's jitter of up to 1 ns on top.
// That is T_HS-EXIT, the shortest LP-11 that D-PHY allows after a burst, and it sets the shortest
// time the clock gate stays closed. The clock lane's own LP-11 is the gap alone, 20 ns, which only
// the training time-out counts.
BurstPlan short_exit_of(BurstPlan plan) {
  plan.gap_ps = 20000;
  plan.clock_lead_ps = 100000 - plan.lp_ps - plan.gap_ps;
  return plan;
}

// Training and tracking with the shortest LP-11. Every update must be over when the next gate
// opens, and take at most 40 words.
CaseRun case_short_exit(const Options& options) {
  Setup setup = base(options);
  CaseRun run;
  Bench bench(setup);
  UpdateWatch updates;
  ExitMeter exits;
  bench.on_word = [&] { updates.watch(bench); };
  BurstPlan training = short_exit_of(training_plan());
  bench.reset();
  int used = -1;
  for (int count = 1; count <= training_burst_limit && used < 0; ++count) {
    trace(bench, bench.burst(training), count);
    exits.burst(bench);
    if (bench.settled()) used = count;
  }
  if (!training_done(bench, used, every_lane, run)) return run;
  BurstPlan plan = short_exit_of(BurstPlan());
  Tally tally;
  for (int burst = 0; burst < 32; ++burst) {
    tally.add(bench.burst(plan), burst);
    exits.burst(bench);
  }
  // the last update finishes in a long gap
  bench.idle(400000);
  judge(run.verdict, bench, tally, every_lane);
  std::string first_busy;
  int shortest = 0, longest = 0;
  int busy = updates.busy_rises(first_busy), count = updates.lengths(shortest, longest);
  if (count != int(updates.openings.size()))
    run.verdict.fail(std::to_string(count) + " updates timed after " + std::to_string(updates.openings.size()) + " bursts");
  if (busy) run.verdict.fail(std::to_string(busy) + " gates opened before the update was over, first " + first_busy);
  if (longest > update_words_limit)
    run.verdict.fail("an update took " + std::to_string(longest) + " words, over " + std::to_string(update_words_limit));
  char text[200];
  std::snprintf(text, sizeof text,
                "trained in %d bursts, LP-11 %.1f to %.1f ns, %d updates of %d to %d words from the strobe, "
                "%d gates opened on a busy sequencer, ",
                used, exits.shortest_ps * 1e-3, exits.longest_ps * 1e-3, count, shortest, longest, busy);
  run.detail = text + figures(tally);
  return run;
}

// After training, three bursts start so soon after the last burst's trail (LP-11 of 10, 15 and 20
// ns) that their gate opens while the update of the burst before runs. Such a burst keeps the codes
// that stood before that update, and the update's codes load on the word after its gate closes. A
// second bench runs the same bursts up to the one before the early burst, then a long gap, and
// gives the codes that the update must load.
constexpr double early_lp11_ps[] = {10000, 15000, 20000};
constexpr int early_events = int(std::size(early_lp11_ps));

// Bursts around each early burst, or up to the burst before early burst number stop and then a
// long gap. Every burst but the early ones is tallied.
void early_sequence(Bench& bench, Tally& tally, ExitMeter& exits, int stop,
                    const std::function<void(int, const BurstResult&)>& early = nullptr) {
  BurstPlan plan;
  // a gap of minus one LP period ends the burst as its lanes leave HS
  BurstPlan cut = plan;
  cut.gap_ps = -cut.lp_ps;
  auto normal = [&](const BurstPlan& which) {
    tally.add(bench.burst(which), int(tally.bursts));
    exits.burst(bench);
  };
  for (int event = 0; event < early_events; ++event) {
    normal(plan);
    normal(plan);
    normal(cut);
    if (event == stop) {
      bench.idle(400000);
      return;
    }
    // the clock lane leaves LP-00 straight for LP-01 and so counts no burst, which only training reads
    BurstPlan soon = plan;
    soon.clock_lead_ps = early_lp11_ps[event];
    BurstResult result = bench.burst(soon);
    exits.burst(bench);
    if (early) early(event, result);
  }
  normal(plan);
  normal(plan);
}

CaseRun case_early_burst(const Options& options) {
  CaseRun run;
  std::vector<Codes> expected, reference_before;
  for (int event = 0; event < early_events; ++event) {
    Bench bench(base(options));
    UpdateWatch updates;
    bench.on_word = [&] { updates.watch(bench); };
    CaseRun first;
    if (!training_done(bench, train(bench, training_plan()), every_lane, first)) {
      run.verdict.fail("second bench up to early burst " + std::to_string(event + 1) + ": " + first.verdict.why);
      return run;
    }
    Tally tally;
    ExitMeter exits;
    early_sequence(bench, tally, exits, event);
    expected.push_back(bench.codes());
    reference_before.push_back(updates.openings.back().at_fall);
  }

  Bench bench(base(options));
  UpdateWatch updates;
  bench.on_word = [&] { updates.watch(bench); };
  int used = train(bench, training_plan());
  if (!training_done(bench, used, every_lane, run)) return run;
  Tally tally;
  ExitMeter exits;
  std::vector<std::string> lp11, into, unaligned;
  int moved = 0;
  size_t openings = updates.openings.size();
  auto early = [&](int event, const BurstResult& result) {
    std::string where = "early burst " + std::to_string(event + 1) + ": ";
    char text[96];
    std::snprintf(text, sizeof text, "%.1f", exits.last_ps * 1e-3);
    lp11.push_back(text);
    if (updates.openings.size() < 2 || !updates.openings.back().closed) {
      run.verdict.fail(where + "no gate opening seen");
      return;
    }
    const auto& before = updates.openings[updates.openings.size() - 2];
    const auto& mine = updates.openings.back();
    into.push_back(std::to_string(mine.rise_word - before.fall_word - 1));
    if (!same_codes(before.at_fall, reference_before[event]))
      run.verdict.fail(where + "the second bench ran other codes before it");
    if (mine.step_at_rise == 0) run.verdict.fail(where + "the update before it was over when its gate opened");
    if (!same_codes(mine.at_rise, before.at_fall))
      run.verdict.fail(where + "its gate opened with " + codes_text(mine.at_rise) + ", not the " + codes_text(before.at_fall) +
                       " that stood before the update");
    if (!mine.loaded_idle) run.verdict.fail(where + "the step was not idle on the word after its gate closed");
    else if (!same_codes(mine.loaded, expected[event]))
      run.verdict.fail(where + "the word after its gate closed loaded " + codes_text(mine.loaded) + ", not the update's " +
                       codes_text(expected[event]) + ", from " + codes_text(before.at_fall));
    if (!same_codes(mine.loaded, before.at_fall)) ++moved;
    for (int lane = 0; lane < lanes; ++lane) {
      const LaneResult& outcome = result.lane[lane];
      std::string name = "lane " + std::to_string(lane);
      if (bench.failed(lane) || !bench.trained(lane)) run.verdict.fail(where + name + " failed or untrained");
      if (!outcome.expected) continue;
      if (!outcome.payload.sync_found) {
        // a lane whose leader is cut short cannot align, which is reported and not failed on its own
        unaligned.push_back(name + " of early burst " + std::to_string(event + 1) + " compared " +
                            std::to_string(outcome.payload.compared) + " bits");
        continue;
      }
      tally.bits += outcome.payload.compared;
      tally.errors += outcome.payload.errors;
      tally.sampling.add_magnitude(outcome.sampling_error_ui, where + name);
      if (outcome.payload.errors) tally.note(where + std::to_string(outcome.payload.errors) + " payload errors in " + name);
    }
    if (result.stop_violations) tally.note(where + "in STOP " + result.first_stop_violation);
  };
  early_sequence(bench, tally, exits, -1, early);
  size_t bursts = size_t(tally.bursts) + early_events;
  if (updates.openings.size() - openings != bursts)
    run.verdict.fail(std::to_string(updates.openings.size() - openings) + " gate openings in " + std::to_string(bursts) +
                     " bursts");
  judge(run.verdict, bench, tally, every_lane);
  auto joined = [](const std::vector<std::string>& parts) {
    std::string text;
    for (size_t index = 0; index < parts.size(); ++index)
      text += (index == 0 ? "" : index + 1 == parts.size() ? " and " : ", ") + parts[index];
    return text;
  };
  run.detail = std::to_string(early_events) + " early bursts after LP-11 of " + joined(lp11) + " ns, their gates opened " +
               joined(into) + " words into the update before, old codes kept, the update's codes loaded after the gate closed (" +
               std::to_string(moved) + " moved), " + (unaligned.empty() ? "every lane aligned" : joined(unaligned)) + ", " +
               figures(tally);
  return run;
}

struct Case {
  const char* name;
  CaseRun (*run)(const Options&);
};

const Case cases[] = {
    {"bursts_in_stop", case_bursts_in_stop},
    {"lane_skews", case_lane_skews},
    {"phase_sweep", case_phase_sweep},
    {"ctle_tail", case_ctle_tail},
    {"fast_drift", case_fast_drift},
    {"failed_lanes", case_failed_lanes},
    {"lp_skew", case_lp_skew},
    {"aborted_entry", case_aborted_entry},
    {"phase_skew", case_phase_skew},
    {"ff_cold_failed_lane", case_ff_cold_failed_lane},
    {"end_guard", case_end_guard},
    {"enable_timing", case_enable_timing},
    {"single_lane_sweep", case_single_lane_sweep},
    {"matched_sweep", case_matched_sweep},
    {"single_drift", case_single_drift},
    {"start_race", case_start_race},
    {"edge_vote_cap", case_edge_vote_cap},
    {"stuck_at_0", case_stuck_at_0},
    {"stuck_at_1", case_stuck_at_1},
    {"stuck_short_0", case_stuck_short_0},
    {"stuck_short_1", case_stuck_short_1},
    {"stuck_opposite_offsets", case_stuck_opposite_offsets},
    {"short_leader", case_short_leader},
    {"lp00_reset_settle", case_lp00_reset_settle},
    {"long_trail", case_long_trail},
    {"short_exit", case_short_exit},
    {"early_burst", case_early_burst},
};

int run_cases(const Options& options) {
  int count = 0, failures = 0;
  for (const Case& item : cases) {
    bool wanted = options.cases.empty();
    for (const auto& name : options.cases) wanted |= name == item.name;
    if (!wanted) continue;
    ++count;
    CaseRun run;
    try {
      run = item.run(options);
    } catch (const std::exception& error) {
      run.verdict.fail(std::string("stopped: ") + error.what());
    }
    if (run.verdict.pass) std::printf("case %s: pass (%s)\n", item.name, run.detail.c_str());
    else {
      ++failures;
      std::printf("case %s: FAIL (%s%s%s)\n", item.name, run.verdict.why.c_str(), run.detail.empty() ? "" : "; ",
                  run.detail.c_str());
    }
    std::fflush(stdout);
  }
  if (count == 0) throw std::runtime_error("no case selected");
  std::printf("cases = %d\nfailures = %d\n", count, failures);
  return 0;
}

// Training at the ramps' starting point, then bursts at a fixed period while supply and temperature move,
// or stay at the starting point with --hold.
int run_drift(const Options& options) {
  Setup setup = base(options);
  setup.seed = options.seed;
  double drift_from = -1;
  double temperature_span = options.temperature_high - options.temperature_low;
  bool temperature_falls = options.start_temperature > options.temperature_low + temperature_span / 2;
  setup.conditions = [&](double time_ps) {
    if (drift_from < 0 || options.hold) return ermin::Conditions{options.start_vdd, options.start_temperature};
    double elapsed_ms = (time_ps - drift_from) * 1e-9;
    double vdd = supply_ramp(time_ps - drift_from, options.supply_low, options.supply_high, options.supply_sweep_ms,
                             options.start_vdd, 0).vdd;
    double moved = std::min(temperature_span, temperature_span * elapsed_ms / options.temperature_sweep_ms);
    double temperature = temperature_falls ? options.start_temperature - moved : options.start_temperature + moved;
    temperature = std::max(options.temperature_low, std::min(options.temperature_high, temperature));
    return ermin::Conditions{vdd, temperature};
  };

  std::ofstream csv;
  if (!options.csv.empty()) {
    csv.open(options.csv);
    if (!csv) throw std::runtime_error("cannot write " + options.csv);
    csv << "time_us,phase,vdd_v,temperature_c,coded,codee,deskew_data_0,deskew_data_1,deskew_data_2,deskew_data_3,"
           "sampling_error_ui,errors\n";
  }
  // worst lane that carried HS and has not failed
  auto row = [&](Bench& bench, const BurstResult& result, const char* phase, long long errors) {
    if (!csv) return;
    double worst = 0;
    for (int lane = 0; lane < lanes; ++lane)
      if (!bench.failed(lane) && result.lane[lane].payload.compared)
        worst = std::max(worst, std::fabs(result.lane[lane].sampling_error_ui));
    Codes codes = bench.codes();
    ermin::Conditions conditions = bench.conditions();
    csv << result.start_ps * 1e-6 << "," << phase << "," << conditions.vdd << "," << conditions.temperature << ","
        << codes.coded << "," << codes.codee;
    for (int lane = 0; lane < lanes; ++lane) csv << "," << codes.lane[lane].deskew_data;
    csv << "," << worst << "," << errors << "\n";
  };

  Bench bench(setup);
  bench.reset();
  int used = -1;
  BurstPlan training = training_plan();
  for (int count = 1; count <= training_burst_limit && used < 0; ++count) {
    BurstResult result = bench.burst(training);
    long long errors = 0;
    for (const LaneResult& lane : result.lane) errors += lane.payload.errors;
    row(bench, result, "training", errors);
    if (bench.settled()) used = count;
  }
  int trained_lanes = 0, failed_lanes = 0;
  for (int lane = 0; lane < lanes; ++lane) {
    trained_lanes += bench.trained(lane) && !bench.failed(lane);
    failed_lanes += bench.failed(lane);
  }
  std::printf("training_bursts = %d\ntrained_lanes = %d\nfailed_lanes = %d\n", used, trained_lanes, failed_lanes);
  if (used < 0 || trained_lanes == 0) {
    std::printf("no trained lane, so no sampling error is measured\n");
    return 0;
  }

  BurstPlan plan;
  plan.payload_bytes = options.burst_bytes;
  drift_from = bench.now_ps();
  double period_ps = options.burst_period_us * 1e6;
  int bursts = int(std::lround(options.duration_ms * 1e9 / period_ps));
  Tally tally;
  for (int burst = 0; burst < bursts; ++burst) {
    if (burst == bursts - 1) bench.start_enable_log();
    long long errors_before = tally.errors;
    BurstResult result = bench.burst(plan);
    tally.add(result, burst);
    row(bench, result, "tracking", tally.errors - errors_before);
    double next = drift_from + (burst + 1) * period_ps;
    if (bench.now_ps() < next) bench.idle(next - bench.now_ps());
  }

  Codes codes = bench.codes();
  const ermin::Parameters& parameters = bench.parameters();
  double estimate = tally.bits ? double(tally.errors ? tally.errors : 3) / double(tally.bits) : NAN;
  std::printf("drift_bursts = %lld\n", tally.bursts);
  if (tally.bits && !std::isnan(tally.sampling.value()))
    std::printf("sampling_error_ui = %.4f\n", tally.sampling.value());
  std::printf("bits = %lld\nmodel_bits = %lld\nerrors = %lld\n", tally.bits, bench.receiver().bits(), tally.errors);
  std::printf("jitter_ps_rms = %g\nnoise_mv_rms = %g\n", parameters.jitter_ps, parameters.sampler_noise_mv);
  if (!std::isnan(estimate)) std::printf("error_rate_estimate = %.3g\n", estimate);
  std::printf("missed_sync = %lld\nmissed_data = %lld\nstop_violations = %lld\ncode_changes_while_clocked = %d\n",
              tally.missed_sync, tally.missed_data, tally.stop_violations, bench.code_changes_while_clocked);
  std::printf("codes_coded = %d\ncodes_codee = %d\n", codes.coded, codes.codee);
  if (!tally.first_problem.empty()) std::printf("first problem: %s\n", tally.first_problem.c_str());

  if (!options.codes.empty()) {
    std::ofstream file(options.codes);
    if (!file) throw std::runtime_error("cannot write " + options.codes);
    const ermin::LaneCodes& lane = codes.lane[0];
    file << "coded = " << codes.coded << "\ncodee = " << codes.codee << "\n";
    file << "deskew_data = " << lane.deskew_data << "\ndeskew_edge = " << lane.deskew_edge << "\n";
    const char* phases[4] = {"data_even", "data_odd", "edge_even", "edge_odd"};
    for (int phase = 0; phase < 4; ++phase) file << "phase_trim_" << phases[phase] << " = " << lane.phase_trim[phase] << "\n";
    for (int phase = 0; phase < 4; ++phase) file << "sampler_trim_" << phases[phase] << " = " << lane.sampler_trim[phase] << "\n";
    double origin = bench.lane0_lp01_ps();
    for (const auto& change : bench.enable_log)
      file << change.name << (change.value ? "_rise" : "_fall") << "_ns = " << (change.time_ps - origin) * 1e-3 << "\n";
  }
  return 0;
}
}  // namespace

int main(int argc, char** argv) {
  Options options;
  try {
    for (int index = 1; index < argc; ++index) {
      std::string argument = argv[index];
      auto value = [&]() -> std::string {
        if (index + 1 >= argc) throw std::runtime_error(argument + " needs a value");
        return argv[++index];
      };
      if (argument == "--parameters") options.parameters = value();
      else if (argument == "--package") options.package = value();
      else if (argument == "--parameters-ff-cold") options.parameters_ff_cold = value();
      else if (argument == "--case") options.cases.push_back(value());
      else if (argument == "--drift") options.mode = "drift";
      else if (argument == "--hold") options.hold = true;
      else if (argument == "--duration-ms") options.duration_ms = std::stod(value());
      else if (argument == "--burst-bytes") options.burst_bytes = std::stoi(value());
      else if (argument == "--start-vdd") options.start_vdd = std::stod(value());
      else if (argument == "--start-temperature") options.start_temperature = std::stod(value());
      else if (argument == "--csv") options.csv = value();
      else if (argument == "--codes") options.codes = value();
      else if (argument == "--seed") options.seed = std::stoull(value());
      else if (argument == "--verbose") verbose = true;
      else if (argument == "--write") {
        // ADDRESS=VALUE, both as C literals (0x.. for hex)
        std::string text = value();
        auto equal = text.find('=');
        if (equal == std::string::npos) throw std::runtime_error("--write needs ADDRESS=VALUE, not " + text);
        options.writes.push_back({int(std::stoul(text.substr(0, equal), nullptr, 0)),
                                  uint32_t(std::stoul(text.substr(equal + 1), nullptr, 0))});
      }
      else throw std::runtime_error("unknown argument " + argument);
    }
    if (options.parameters.empty()) throw std::runtime_error("--parameters is required");
    if (options.hold && options.mode != "drift") throw std::runtime_error("--hold holds the conditions of --drift");
    // a missing or garbled parameter file stops the bench before any case
    ermin::load_parameters(options.parameters);
    if (!options.parameters_ff_cold.empty()) ermin::load_parameters(options.parameters_ff_cold);
    if (options.mode == "drift") return run_drift(options);
    return run_cases(options);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "ermin_logic_bench: %s\n", error.what());
    return 2;
  }
}
