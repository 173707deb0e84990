// Offset calibration logic bench

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Voffset_calibration.h"
#include "verilated.h"

namespace {

constexpr long lsb_uv = 1000;
constexpr int full_code = 63;
constexpr int spec_cycle_limit = 16;
constexpr int done_cycle = 10;
constexpr int run_cycles = 30;
constexpr int reset_cycles = 3;
constexpr int seed = 1;

// Decide the sign six cycles before done, one cycle for each code bit
constexpr int sign_cycle = done_cycle - 6;

// Refinement and tracking
constexpr int load_cycle = 3;
constexpr int refine_cycle_limit = 62;
constexpr int vote_length = 3;
constexpr int max_walk = 16;
constexpr int settle_cycles = 48;
constexpr int test_cycles = settle_cycles + 2 * vote_length;
constexpr int acquisition_stride = 8;

// Time the plant on the 20 MHz clock, with a filter of 1 us on the averaged path
constexpr double half_period_ns = 25;
constexpr double filter_tau_ns = 1000;

// Start traffic after the refinement, which ends by cycle 62
constexpr int traffic_cycle = 64;

static_assert(done_cycle <= spec_cycle_limit, "the search must finish within the specification's cycles");
static_assert(done_cycle + vote_length * (1 + max_walk) + 1 <= refine_cycle_limit,
              "the longest refinement must end by cycle 62");

struct State {
  int sign;
  int code;
  int done;
  int cmp_en;
  int chop;
  int avg;
};

constexpr State reset_state{0, 0, 0, 1, 0, 0};

int signed_code(const State& state) { return state.sign ? state.code : -state.code; }

// Count the tracking rules that the algorithm took
struct Rules {
  int lone = 0;
  int confirmed = 0;
  int undone = 0;
  int parked_after_undo = 0;
  int owed_after_undo = 0;
  int paid_after_undo = 0;
};

struct Case {
  std::string label;
  long offset_uv;
  int reset_at = 0;
  long second_offset_uv = 0;
  bool disturb = false;
};

// Give the amplifier's differential output for a DAC setting
long output_uv(long offset_uv, int sign, int code) {
  const long direction = sign ? 1 : -1;
  return offset_uv - direction * code * lsb_uv;
}

// Build the expected state after every rising edge from reset release
// Index 0 is the state held in reset. The decision read at a rising edge
// is the one taken at the falling edge before it, from the state of that time.
std::vector<State> reference(long offset_uv) {
  std::vector<State> expected(run_cycles + 1, reset_state);
  State now = reset_state;

  for (int cycle = 1; cycle <= run_cycles; ++cycle) {
    const int decision = output_uv(offset_uv, now.sign, now.code) > 0;

    if (cycle == sign_cycle) {
      now.sign = decision;
      now.code = 1 << 5;
    } else if (cycle > sign_cycle && cycle <= done_cycle) {
      const int bit = done_cycle - cycle;
      if (decision != now.sign) now.code &= ~(1 << bit);
      if (bit > 0) now.code |= 1 << (bit - 1);
      if (cycle == done_cycle) {
        now.done = 1;
        now.cmp_en = 0;
      }
    }

    expected[cycle] = now;
  }

  return expected;
}

// Give the settled code in closed form
// A positive offset keeps every code that leaves the output above zero, and
// a negative or zero one every code that leaves it at or below zero.
State settled(long offset_uv) {
  State result{0, 0, 1, 0, 0, 0};
  if (offset_uv > 0) {
    result.sign = 1;
    result.code = static_cast<int>(std::min<long>(full_code, (offset_uv - 1) / lsb_uv));
  } else {
    result.code = static_cast<int>(std::min<long>(full_code, -offset_uv / lsb_uv));
  }
  return result;
}

std::string signed_uv(long value) {
  char text[32];
  std::snprintf(text, sizeof text, "%+ld uV", value);
  return text;
}

// Follow the calibration algorithm one rising edge at a time
// Each decision is read with the chop that was registered when it was taken, which is
// the chop output before the edge.
class Algorithm {
 public:
  Algorithm(int track, int load, int preset_sign, int preset_code)
      : track_(track), load_(load), preset_sign_(preset_sign), preset_code_(preset_code) {}

  const State& state() const { return now_; }
  int refined() const { return refined_; }
  int offset_lsb() const { return offset_lsb_; }
  const Rules& rules() const { return rules_; }

  void reset() { *this = Algorithm(track_, load_, preset_sign_, preset_code_); }

  void edge(int cmp) {
    ++cycle_;
    const int decision = cmp ^ now_.chop;
    switch (phase_) {
      case Phase::search: search(cmp); break;
      case Phase::refine: refine(decision); break;
      case Phase::track: track(decision); break;
      case Phase::hold: break;
    }
  }

 private:
  enum class Phase { search, refine, track, hold };

  int value() const { return signed_code(now_); }

  void set(int value) {
    value = std::clamp(value, -full_code, full_code);
    now_.sign = value > 0;
    now_.code = std::abs(value);
  }

  // Collect a vote, giving true and the majority at its last decision
  bool vote(int decision, int& majority) {
    votes_.push_back(decision);
    if (static_cast<int>(votes_.size()) < vote_length) return false;
    int ones = 0;
    for (int vote : votes_) ones += vote;
    majority = 2 * ones > vote_length;
    votes_.clear();
    return true;
  }

  void search(int cmp) {
    if (cycle_ < load_cycle) return;

    if (cycle_ == load_cycle) {
      if (!load_) return;
      now_.sign = preset_sign_ && preset_code_ != 0;
      now_.code = preset_code_;
      now_.done = 1;
      now_.cmp_en = 0;
      now_.avg = track_;
      phase_ = track_ ? Phase::track : Phase::hold;
      acquired_ = true;
      return;
    }

    if (cycle_ == sign_cycle) {
      now_.sign = cmp;
      now_.code = 1 << 5;
      return;
    }

    const int bit = done_cycle - cycle_;
    if (cmp != now_.sign) now_.code &= ~(1 << bit);
    if (bit > 0) {
      now_.code |= 1 << (bit - 1);
      return;
    }

    now_.done = 1;
    now_.cmp_en = track_;
    now_.chop = track_;
    phase_ = track_ ? Phase::refine : Phase::hold;
  }

  void refine(int decision) {
    // Hold the midpoint of the two chop thresholds and start tracking
    if (finishing_) {
      const int end = value();
      const int twice_mid = start_ + end + (search_sign_ - walk_) / 2;
      set(twice_mid > 0 ? (twice_mid + 1) / 2 : -((1 - twice_mid) / 2));
      offset_lsb_ = std::abs(2 * end - walk_ - 2 * start_ - search_sign_) / 4;
      refined_ = value();
      now_.chop = 0;
      now_.avg = 1;
      now_.cmp_en = 0;
      stride_ = acquisition_stride;
      phase_ = Phase::track;
      return;
    }

    int majority = 0;
    if (!vote(decision, majority)) return;

    const bool first = walk_ == 0;
    if (first) {
      walk_ = majority ? 1 : -1;
      start_ = value();
      search_sign_ = now_.sign ? 1 : -1;
    }

    const bool flipped = !first && (majority ? 1 : -1) != walk_;
    const bool blocked = std::abs(value() + walk_) > full_code;
    if (flipped || blocked || steps_ == max_walk) {
      finishing_ = true;
    } else {
      set(value() + walk_);
      ++steps_;
    }
  }

  void track(int decision) {
    const int time = timer_;
    timer_ = time == test_cycles - 1 ? 0 : time + 1;
    if (time == settle_cycles - 1) now_.cmp_en = 1;
    if (time < settle_cycles) return;

    int majority = 0;
    if (!vote(decision, majority)) return;

    if (time == settle_cycles + vote_length - 1) {
      above_chop0_ = majority;
      now_.chop = 1;
      return;
    }

    now_.chop = 0;
    now_.cmp_en = 0;
    act(above_chop0_, majority);
  }

  void act(int above_chop0, int above_chop1) {
    // Wait for a second outside result while holding, or move and halve at a reversal
    if (above_chop0 == above_chop1) {
      const int direction = above_chop0 ? 1 : -1;
      if (acquired_ && moved_ == 0 && owed_ == 0 && pending_ != direction) {
        pending_ = direction;
        ++rules_.lone;
        return;
      }
      if (pending_ == direction) ++rules_.confirmed;
      owed_after_undo_ = false;
      if (moved_ == -direction) stride_ = std::max(stride_ / 2, 1);
      before_move_ = now_;
      set(value() + direction * stride_);
      moved_ = direction;
      owed_ = 0;
      pending_ = 0;
      undone_ = 0;
      return;
    }

    // Pay the owed moves, undo a large step, park on the zone edge, or hold
    pending_ = 0;
    if (owed_ > 0) {
      set(value() + owed_direction_);
      --owed_;
      moved_ = 0;
      undone_ = 0;
      if (owed_after_undo_) ++rules_.paid_after_undo;
    } else if (moved_ != 0 && stride_ > 1) {
      now_.sign = before_move_.sign;
      now_.code = before_move_.code;
      stride_ /= 2;
      undone_ = moved_;
      moved_ = 0;
      ++rules_.undone;
    } else if (moved_ != 0) {
      owed_ = offset_lsb_;
      owed_direction_ = moved_;
      acquired_ = true;
      moved_ = 0;
      owed_after_undo_ = false;
    } else if (undone_ != 0) {
      owed_ = offset_lsb_;
      owed_direction_ = undone_;
      stride_ = 1;
      acquired_ = true;
      undone_ = 0;
      ++rules_.parked_after_undo;
      rules_.owed_after_undo = owed_;
      rules_.paid_after_undo = 0;
      owed_after_undo_ = true;
    }
  }

  int track_;
  int load_;
  int preset_sign_;
  int preset_code_;

  State now_ = reset_state;
  Phase phase_ = Phase::search;
  int cycle_ = 0;
  std::vector<int> votes_;

  bool finishing_ = false;
  int walk_ = 0;
  int steps_ = 0;
  int start_ = 0;
  int search_sign_ = 0;
  int refined_ = 0;
  int offset_lsb_ = 0;

  int timer_ = 0;
  int above_chop0_ = 0;
  bool acquired_ = false;
  int stride_ = 1;
  int moved_ = 0;
  State before_move_ = reset_state;
  int undone_ = 0;
  int owed_ = 0;
  int owed_direction_ = 0;
  int pending_ = 0;
  bool owed_after_undo_ = false;
  Rules rules_;
};

// Model the amplifier output and the chopped comparator
// The output at code 0 is the dark offset until traffic starts, then the stream's
// mean, which can drift linearly. The averaged path is a first-order filter of the
// output. Each decision adds seeded Gaussian noise to the comparator's input, and a burst
// can add a step to it for some cycles, as ripple that outlasts the votes of a test. An
// alternating comparator instead inverts its output at every decision, so that the
// last decision of each vote settles it and a chop taken from the wrong cycle shows.
struct Conditions {
  long offset_uv = 0;
  long traffic_uv = 0;
  long drift_uv = 0;
  long comparator_uv = 0;
  long noise_uv = 0;
  long burst_uv = 0;
  int burst_start = 0;
  int burst_cycles = 0;
  bool alternate = false;
};

class Plant {
 public:
  Plant(const Conditions& conditions, int run_cycles, std::uint64_t noise_seed, int initial_code = 0)
      : conditions_(conditions), run_cycles_(run_cycles), random_(noise_seed),
        filtered_uv_(output_uv(0, initial_code)) {}

  // Give the output offset at code 0 in a cycle counted from the first release
  double centre_uv(int cycle) const {
    if (cycle < traffic_cycle) return static_cast<double>(conditions_.offset_uv);
    const double progress = static_cast<double>(cycle - traffic_cycle) / std::max(1, run_cycles_ - traffic_cycle);
    return conditions_.traffic_uv + conditions_.drift_uv * std::min(progress, 1.0);
  }

  double output_uv(int cycle, int value) const { return centre_uv(cycle) - value * static_cast<double>(lsb_uv); }

  // Advance the filter by half a clock period
  void settle(double output_uv) {
    const double weight = 1.0 - std::exp(-half_period_ns / filter_tau_ns);
    filtered_uv_ += (output_uv - filtered_uv_) * weight;
  }

  // Decide under the chop and path that the logic drives in this low phase
  int decide(int cycle, double output_uv, int chop, int avg) {
    if (conditions_.alternate) {
      last_ = !last_;
      return last_;
    }

    const bool burst = cycle >= conditions_.burst_start && cycle < conditions_.burst_start + conditions_.burst_cycles;
    const double input_uv = (avg ? filtered_uv_ : output_uv) + (burst ? conditions_.burst_uv : 0);
    const double noise_uv = conditions_.noise_uv ? conditions_.noise_uv * gaussian() : 0.0;
    const double seen_uv = chop ? -input_uv : input_uv;
    return seen_uv + conditions_.comparator_uv + noise_uv > 0;
  }

 private:
  // Draw a unit Gaussian by Box-Muller from the seeded 64-bit Mersenne twister
  double gaussian() {
    const double scale = 1.0 / 9007199254740992.0;
    const double first = ((random_() >> 11) + 1) * scale;
    const double second = (random_() >> 11) * scale;
    return std::sqrt(-2.0 * std::log(first)) * std::cos(2.0 * std::acos(-1.0) * second);
  }

  Conditions conditions_;
  int run_cycles_;
  std::mt19937_64 random_;
  double filtered_uv_;
  int last_ = 0;
};

struct Scenario {
  std::string label;
  int track = 1;
  int load = 0;
  int preset_sign = 0;
  int preset_code = 0;
  Conditions conditions;
  int cycles = traffic_cycle + 8;
  int reset_at = 0;
  std::uint64_t noise_seed = 1;
};

struct Outcome {
  State search = reset_state;
  int refine_end = 0;
  int refined = 0;
  std::vector<int> codes;
  Rules rules;
  int offset_lsb = 0;
};

class Bench {
 public:
  explicit Bench(VerilatedContext* context) : dut_(new Voffset_calibration{context}) {
    dut_->clk = 0;
    dut_->rst_n = 1;
    dut_->cmp = 0;
    dut_->track = 0;
    dut_->load = 0;
    dut_->preset = 0;
    dut_->eval();
  }

  ~Bench() { dut_->final(); }

  int failures() const { return failures_; }
  int checks() const { return checks_; }

  State run(const Case& test) {
    label_ = test.label;
    disturb_ = false;
    set_mode(0, 0, 0, 0);
    apply_reset(first_run_);
    first_run_ = false;

    offset_uv_ = test.offset_uv;
    const int stop = test.reset_at > 0 ? test.reset_at : run_cycles;
    search("search", test.offset_uv, stop, test.disturb);
    if (test.reset_at == 0) return observed();

    // Restart the search from a new reset with the second offset
    apply_reset(false);
    offset_uv_ = test.second_offset_uv;
    search("restart", test.second_offset_uv, run_cycles, test.disturb);
    return observed();
  }

  // Run a case in either mode against the algorithm and the plant
  // The first cycle whose outputs differ from the algorithm's is reported, and the
  // cycle-by-cycle comparison stops there, because both then follow other codes.
  Outcome run(const Scenario& test) {
    label_ = test.label;
    disturb_ = false;
    set_mode(test.track, test.load, test.preset_sign, test.preset_code);
    Algorithm algorithm(test.track, test.load, test.preset_sign, test.preset_code);
    const int initial_code = test.load ? (test.preset_sign ? test.preset_code : -test.preset_code) : 0;
    Plant plant(test.conditions, test.cycles, test.noise_seed, initial_code);
    plant_ = &plant;
    plant_cycle_ = 0;
    apply_reset(first_run_);
    first_run_ = false;
    plant_cycle_ = 0;

    Outcome outcome;
    diverged_ = false;
    if (test.reset_at > 0) {
      follow("track", algorithm, test.reset_at, outcome);
      apply_reset(false);
      algorithm.reset();
      outcome = Outcome{};
      follow("restart", algorithm, test.cycles - test.reset_at, outcome);
    } else {
      follow("track", algorithm, test.cycles, outcome);
    }

    plant_ = nullptr;
    return outcome;
  }

  void check(const char* name, bool passed, const std::string& detail) {
    ++checks_;
    if (passed) return;
    ++failures_;
    std::printf("FAIL %s: %s, %s\n", label_.c_str(), name, detail.c_str());
  }

  void check_value(const char* name, int seen, int expected) {
    compare("outcome", 0, name, seen, expected);
  }

 private:
  State observed() const {
    return State{dut_->sign, dut_->code, dut_->done, dut_->cmp_en, dut_->chop, dut_->avg};
  }

  void set_mode(int track, int load, int preset_sign, int preset_code) {
    dut_->track = track;
    dut_->load = load;
    dut_->preset = (preset_sign << 6) | preset_code;
    dut_->eval();
  }

  void rising_edge() {
    dut_->clk = 1;
    dut_->eval();
  }

  // Let the comparator decide at the falling edge
  // With cmp_en low the comparator is parked and keeps its last decision.
  void falling_edge() {
    dut_->clk = 0;
    dut_->eval();
    if (disturb_) {
      dut_->cmp = !dut_->cmp;
    } else if (dut_->cmp_en && plant_) {
      const double output = plant_->output_uv(plant_cycle_, signed_code(observed()));
      dut_->cmp = plant_->decide(plant_cycle_, output, dut_->chop, dut_->avg);
    } else if (dut_->cmp_en) {
      dut_->cmp = output_uv(offset_uv_, dut_->sign, dut_->code) > 0;
    }
    dut_->eval();
  }

  // Run one clock cycle, with the filter following the output in each half
  void cycle_with_plant() {
    rising_edge();
    const int value = signed_code(observed());
    plant_->settle(plant_->output_uv(plant_cycle_, value));
    falling_edge();
    plant_->settle(plant_->output_uv(plant_cycle_, value));
    ++plant_cycle_;
  }

  void compare(const char* phase, int cycle, const char* name, int seen, int expected) {
    ++checks_;
    if (seen == expected) return;
    ++failures_;
    std::printf("FAIL %s, %s cycle %d: %s %d, expected %d\n", label_.c_str(), phase, cycle, name, seen,
                expected);
  }

  void compare_state(const char* phase, int cycle, const State& expected) {
    const State seen = observed();
    compare(phase, cycle, "sign", seen.sign, expected.sign);
    compare(phase, cycle, "code", seen.code, expected.code);
    compare(phase, cycle, "done", seen.done, expected.done);
    compare(phase, cycle, "cmp_en", seen.cmp_en, expected.cmp_en);
    compare(phase, cycle, "chop", seen.chop, expected.chop);
    compare(phase, cycle, "avg", seen.avg, expected.avg);
  }

  // Assert reset in the low half and hold it for some cycles
  // At power-up the synchroniser can already hold zero, so no falling edge reaches the
  // search registers and they clear at the first clock edge instead. The immediate
  // clear is therefore checked only from a running search.
  void apply_reset(bool power_up) {
    dut_->rst_n = 0;
    dut_->eval();
    if (!power_up) compare_state("reset", 0, reset_state);

    for (int cycle = 1; cycle <= reset_cycles; ++cycle) {
      if (plant_) {
        cycle_with_plant();
        compare_state("reset", cycle, reset_state);
      } else {
        rising_edge();
        compare_state("reset", cycle, reset_state);
        falling_edge();
      }
    }

    dut_->rst_n = 1;
    dut_->eval();
    compare_state("release", 0, reset_state);
  }

  // Run from reset release to the given cycle against the reference
  void search(const char* phase, long offset_uv, int stop, bool disturb) {
    const std::vector<State> expected = reference(offset_uv);
    const State final_state = settled(offset_uv);
    State at_done = reset_state;

    for (int cycle = 1; cycle <= stop; ++cycle) {
      rising_edge();
      compare_state(phase, cycle, expected[cycle]);

      if (cycle == done_cycle) {
        at_done = observed();
        compare(phase, cycle, "settled sign", at_done.sign, final_state.sign);
        compare(phase, cycle, "settled code", at_done.code, final_state.code);
      } else if (cycle > done_cycle) {
        compare(phase, cycle, "held sign", dut_->sign, at_done.sign);
        compare(phase, cycle, "held code", dut_->code, at_done.code);
      }

      // Toggle the comparator after done to show that the code ignores it
      disturb_ = disturb && cycle >= done_cycle;
      falling_edge();
    }

    disturb_ = false;
  }

  // Follow the algorithm from reset release for some cycles
  void follow(const char* phase, Algorithm& algorithm, int cycles, Outcome& outcome) {
    for (int cycle = 1; cycle <= cycles; ++cycle) {
      algorithm.edge(dut_->cmp);
      rising_edge();

      const State seen = observed();
      if (!diverged_) {
        const int before = failures_;
        compare_state(phase, cycle, algorithm.state());
        diverged_ = failures_ > before;
      }

      // Give zero as sign 0 whenever the logic has set the code itself
      if (seen.avg && seen.code == 0) compare(phase, cycle, "sign of zero", seen.sign, 0);

      if (cycle == done_cycle) outcome.search = seen;
      if (seen.avg && outcome.refine_end == 0) {
        outcome.refine_end = cycle;
        outcome.refined = signed_code(seen);
      }
      outcome.codes.push_back(signed_code(seen));

      const int value = signed_code(seen);
      plant_->settle(plant_->output_uv(plant_cycle_, value));
      falling_edge();
      plant_->settle(plant_->output_uv(plant_cycle_, value));
      ++plant_cycle_;
    }

    outcome.rules = algorithm.rules();
    outcome.offset_lsb = algorithm.offset_lsb();
  }

  std::unique_ptr<Voffset_calibration> dut_;
  std::string label_;
  long offset_uv_ = 0;
  Plant* plant_ = nullptr;
  int plant_cycle_ = 0;
  bool disturb_ = false;
  bool diverged_ = false;
  bool first_run_ = true;
  int failures_ = 0;
  int checks_ = 0;
};

std::vector<Case> named_cases() {
  return {
      {"zero", 0},
      {"one step up", 1000},
      {"one step down", -1000},
      {"just above one step up", 1001},
      {"just below one step up", 999},
      {"just above one step down", -999},
      {"just below one step down", -1001},
      {"least positive", 1},
      {"least negative", -1},
      {"bit 5 step up", 32000},
      {"just above bit 5 step up", 32001},
      {"bit 5 step down", -32000},
      {"just above bit 5 step down", -31999},
      {"mid positive", 17400},
      {"mid negative", -23700},
      {"upper positive", 47600},
      {"upper negative", -52300},
      {"full scale up", 63000},
      {"just above full scale up", 63001},
      {"full scale down", -63000},
      {"just below full scale down", -63999},
      {"beyond full scale up", 64000},
      {"beyond full scale down", -64000},
      {"far beyond full scale up", 250000},
      {"far beyond full scale down", -250000},
      {"comparator toggled after done", 23400, 0, 0, true},
      {"reset in synchroniser", 18300, 2, -40200},
      {"reset before sign", -7100, 3, 12900},
      {"reset after sign", 41800, sign_cycle, -41800},
      {"reset during bits", -26600, 7, 33300},
      {"reset at done", 9900, done_cycle, -9900},
      {"reset after done", -58800, 20, 0},
  };
}

// Cover both signs in half steps past full scale
std::vector<Case> sweep_cases() {
  std::vector<Case> cases;
  for (long offset_uv = -70000; offset_uv <= 70000; offset_uv += 500)
    cases.push_back({"sweep " + signed_uv(offset_uv), offset_uv});
  return cases;
}

std::string format(const char* pattern, double first, double second = 0, double third = 0) {
  char text[160];
  std::snprintf(text, sizeof text, pattern, first, second, third);
  return text;
}

// Check the search and the refinement of a dark case
// Without noise the search trips where the output equals minus the comparator's offset,
// and when both chop thresholds lie inside the range the refinement's midpoint must lie
// within one LSB of zero output.
void check_refinement(Bench& bench, const Scenario& test, const Outcome& outcome) {
  const Conditions& conditions = test.conditions;
  bench.check_value("search done", outcome.search.done, 1);
  bench.check_value("cmp_en kept for the refinement", outcome.search.cmp_en, 1);
  bench.check("refinement ends", outcome.refine_end > done_cycle && outcome.refine_end <= refine_cycle_limit,
              format("ended in cycle %.0f, limit %.0f", outcome.refine_end, refine_cycle_limit));
  if (conditions.noise_uv != 0) return;

  const State expected = settled(conditions.offset_uv + conditions.comparator_uv);
  bench.check_value("search sign", outcome.search.sign, expected.sign);
  bench.check_value("search code", outcome.search.code, expected.code);

  const double centre_lsb = static_cast<double>(conditions.offset_uv) / lsb_uv;
  const double span_lsb = std::abs(static_cast<double>(conditions.comparator_uv)) / lsb_uv;
  if (std::abs(centre_lsb) > full_code) {
    bench.check_value("clamped midpoint", outcome.refined, centre_lsb > 0 ? full_code : -full_code);
  } else if (std::abs(centre_lsb) + span_lsb <= full_code - 0.5) {
    bench.check("midpoint", std::abs(outcome.refined - centre_lsb) <= 1.0,
                format("midpoint %.0f LSB, centre %.3f LSB", outcome.refined, centre_lsb));
  }
}

// Give the acquisition time in cycles from a start cycle
// It ends at the first cycle from which the code stays within one LSB of its final value.
int acquisition_cycles(const Outcome& outcome, int start_cycle) {
  const int final_code = outcome.codes.back();
  int settled_at = static_cast<int>(outcome.codes.size());
  for (int index = static_cast<int>(outcome.codes.size()) - 1; index >= 0; --index) {
    if (std::abs(outcome.codes[index] - final_code) > 1) break;
    settled_at = index + 1;
  }
  return std::max(0, settled_at - start_cycle);
}

// Check that tracking settles near the centre and holds there
// The loop parks the mean on the edge of the dead zone and then pays the comparator's
// offset in whole LSB, so it settles within 1.5 LSB of the centre. Drift inside the
// zone is not seen, so a drifting case may lag by up to the comparator's offset more.
// A centre beyond full scale must hold the code at the clamp.
void check_tracking(Bench& bench, const Scenario& test, const Outcome& outcome, int hold_tests) {
  const Conditions& conditions = test.conditions;
  const Plant plant(conditions, test.cycles, 1);
  const double centre_lsb = plant.centre_uv(test.cycles - 1) / lsb_uv;
  const double allowed_lsb =
      1.5 + (conditions.drift_uv ? std::abs(static_cast<double>(conditions.comparator_uv)) / lsb_uv : 0.0);
  const int hold_cycles = hold_tests * test_cycles;
  const int cycles = static_cast<int>(outcome.codes.size());

  if (std::abs(centre_lsb) > full_code) {
    const int clamp = centre_lsb > 0 ? full_code : -full_code;
    int held = 1;
    for (int index = cycles - hold_cycles; index < cycles; ++index) held &= outcome.codes[index] == clamp;
    bench.check("held at the clamp", held, format("final code %.0f, clamp %.0f", outcome.codes.back(), clamp));
  } else {
    double worst_lsb = 0;
    for (int index = cycles - hold_cycles; index < cycles; ++index) {
      const double centre_now = plant.centre_uv(index) / lsb_uv;
      worst_lsb = std::max(worst_lsb, std::abs(outcome.codes[index] - centre_now));
    }
    bench.check("settled and held near the centre", worst_lsb <= allowed_lsb,
                format("worst %.2f LSB from the centre over the last %.0f tests, allowed %.2f LSB", worst_lsb,
                       hold_tests, allowed_lsb));
  }

  // Check every tracking move for a wrap
  int worst_step = 0;
  for (int index = outcome.refine_end; index < cycles; ++index)
    worst_step = std::max(worst_step, std::abs(outcome.codes[index] - outcome.codes[index - 1]));
  bench.check("no move larger than the largest step", worst_step <= acquisition_stride,
              format("largest move %.0f LSB", worst_step));
}

Scenario dark(const std::string& label, long offset_uv, long comparator_uv, long noise_uv = 0,
              std::uint64_t noise_seed = 1) {
  Scenario test;
  test.label = label;
  test.conditions.offset_uv = offset_uv;
  test.conditions.traffic_uv = offset_uv;
  test.conditions.comparator_uv = comparator_uv;
  test.conditions.noise_uv = noise_uv;
  test.noise_seed = noise_seed;
  return test;
}

Scenario traffic(const std::string& label, long offset_uv, long traffic_uv, long comparator_uv, long noise_uv,
                 int tests, std::uint64_t noise_seed = 1) {
  Scenario test = dark(label, offset_uv, comparator_uv, noise_uv, noise_seed);
  test.conditions.traffic_uv = traffic_uv;
  test.cycles = traffic_cycle + tests * test_cycles;
  return test;
}

Scenario loaded(const std::string& label, int track, int preset, long traffic_uv, long comparator_uv, int tests) {
  Scenario test = traffic(label, traffic_uv, traffic_uv, comparator_uv, 0, tests);
  test.track = track;
  test.load = 1;
  test.preset_sign = preset > 0;
  test.preset_code = std::abs(preset);
  return test;
}

// Add a burst at the comparator's input over some tests, counted from the cycle that
// tracking starts in
// The burst runs from the middle of the first test's settling to the middle of the next
// settling after the last, so that it covers every decision of those tests and no other.
Scenario with_burst(Scenario test, int track_cycle, int first_test, int tests, long burst_uv) {
  test.conditions.burst_uv = burst_uv;
  test.conditions.burst_start = track_cycle - 1 + first_test * test_cycles + settle_cycles / 2;
  test.conditions.burst_cycles = tests * test_cycles;
  return test;
}

// Count the code changes from a cycle on
int code_changes(const Outcome& outcome, int from_cycle) {
  int changes = 0;
  for (std::size_t index = std::max(from_cycle, 1); index < outcome.codes.size(); ++index)
    changes += outcome.codes[index] != outcome.codes[index - 1];
  return changes;
}

std::string conditions_text(const Conditions& conditions) {
  char text[160];
  std::snprintf(text, sizeof text, "offset %+ld uV, comparator %+ld uV, noise %ld uV", conditions.offset_uv,
                conditions.comparator_uv, conditions.noise_uv);
  return text;
}

}  // namespace

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->randReset(2);
  context->randSeed(seed);
  context->commandArgs(argc, argv);

  Bench bench(context.get());

  // Run the named search cases with track and load low
  for (const Case& test : named_cases()) {
    const State result = bench.run(test);
    std::string offsets = signed_uv(test.offset_uv);
    if (test.reset_at > 0) offsets += " then " + signed_uv(test.second_offset_uv);
    std::printf("case %s, %s: sign %d, code %d, done %d\n", test.label.c_str(), offsets.c_str(), result.sign,
                result.code, result.done);
  }

  // Run the search sweep
  const std::vector<Case> sweep = sweep_cases();
  int before = bench.failures();
  for (const Case& test : sweep) bench.run(test);
  std::printf("sweep of %zu offsets from %s to %s: %d failed checks\n", sweep.size(),
              signed_uv(sweep.front().offset_uv).c_str(), signed_uv(sweep.back().offset_uv).c_str(),
              bench.failures() - before);

  // Run the named search offsets again with track high
  before = bench.failures();
  int count = 0;
  for (const Case& search_case : named_cases()) {
    if (search_case.reset_at > 0 || search_case.disturb) continue;
    const Scenario test = dark("track search " + search_case.label, search_case.offset_uv, 0);
    check_refinement(bench, test, bench.run(test));
    ++count;
  }
  std::printf("search with track high, %d offsets: %d failed checks\n", count, bench.failures() - before);

  // Sweep the refinement over both signs of output and comparator offset
  const long comparator_offsets_uv[] = {-4300, -2600, -900, -300, 0, 700, 1800, 3500, 5900};
  before = bench.failures();
  count = 0;
  for (long offset_uv = -61500; offset_uv <= 61500; offset_uv += 4100) {
    for (long comparator_uv : comparator_offsets_uv) {
      const Scenario test = dark("refine " + signed_uv(offset_uv) + ", comparator " + signed_uv(comparator_uv),
                                 offset_uv, comparator_uv);
      check_refinement(bench, test, bench.run(test));
      ++count;
    }
  }
  std::printf("refinement sweep, %d cases: %d failed checks\n", count, bench.failures() - before);

  // Run the refinement at the clamp and with a walk cut short
  const std::vector<Scenario> refine_edges = {
      dark("refine beyond full scale up", 66400, 500),
      dark("refine beyond full scale down", -66400, -500),
      dark("refine at full scale up", 62700, -1300),
      dark("refine at full scale down", -62600, 1200),
      dark("refine from plus zero", -500, 1200),
      dark("refine from minus zero", 300, -650),
  };
  for (const Scenario& test : refine_edges) {
    const Outcome outcome = bench.run(test);
    check_refinement(bench, test, outcome);
    std::printf("case %s, %s: search sign %d, code %d, midpoint %+d in cycle %d\n", test.label.c_str(),
                conditions_text(test.conditions).c_str(), outcome.search.sign, outcome.search.code, outcome.refined,
                outcome.refine_end);
  }

  // Cut a walk short at its limit, where the midpoint is not centred
  {
    const Scenario test = dark("refine walk limit", 12300, 9400);
    const Outcome outcome = bench.run(test);
    bench.check("refinement ends", outcome.refine_end == refine_cycle_limit,
                format("ended in cycle %.0f, expected %.0f", outcome.refine_end, refine_cycle_limit));
    std::printf("case %s, %s: search %+d, midpoint %+d in cycle %d\n", test.label.c_str(),
                conditions_text(test.conditions).c_str(), signed_code(outcome.search), outcome.refined,
                outcome.refine_end);
  }

  // Refine with decision noise, against the algorithm cycle by cycle
  before = bench.failures();
  count = 0;
  int worst_noisy_lsb_milli = 0;
  for (long offset_uv : {-37200L, -5400L, 2600L, 29100L}) {
    for (long comparator_uv : {-2100L, 1300L}) {
      for (std::uint64_t noise_seed = 1; noise_seed <= 5; ++noise_seed) {
        const Scenario test = dark("noisy refine " + signed_uv(offset_uv) + ", comparator " +
                                       signed_uv(comparator_uv) + ", seed " + std::to_string(noise_seed),
                                   offset_uv, comparator_uv, 300, noise_seed);
        const Outcome outcome = bench.run(test);
        bench.check("refinement ends", outcome.refine_end > done_cycle && outcome.refine_end <= refine_cycle_limit,
                    format("ended in cycle %.0f", outcome.refine_end));
        const double error = std::abs(outcome.refined - static_cast<double>(offset_uv) / lsb_uv);
        worst_noisy_lsb_milli = std::max(worst_noisy_lsb_milli, static_cast<int>(error * 1000));
        ++count;
      }
    }
  }
  std::printf("noisy refinement, %d cases with 300 uV of noise: worst midpoint %.3f LSB from the centre, %d failed checks\n",
              count, worst_noisy_lsb_milli / 1000.0, bench.failures() - before);

  // Track in traffic from the dark code through the filter
  const std::vector<Scenario> tracking = {
      traffic("track far up", 3200, 47900, 1800, 300, 40),
      traffic("track far down", -2100, -46300, -2400, 300, 40),
      traffic("track across zero", 400, -2600, 1200, 300, 30),
      traffic("track small comparator offset", -1500, 21500, 300, 0, 30),
      traffic("track noiseless", 800, 35200, -1700, 0, 30),
      traffic("track large comparator offset", 5300, -18900, 4600, 300, 40),
      traffic("track to the upper clamp", 1200, 75000, 1000, 300, 40),
      traffic("track to the lower clamp", -600, -80000, -900, 300, 40),
  };
  for (const Scenario& test : tracking) {
    const Outcome outcome = bench.run(test);
    check_refinement(bench, test, outcome);
    check_tracking(bench, test, outcome, 8);
    std::printf("case %s, %s, traffic %+ld uV: midpoint %+d, final %+d, acquired in %d cycles\n", test.label.c_str(),
                conditions_text(test.conditions).c_str(), test.conditions.traffic_uv, outcome.refined,
                outcome.codes.back(), acquisition_cycles(outcome, traffic_cycle));
  }

  // Follow a drifting centre
  {
    Scenario test = traffic("track drift", 1900, 24700, -2300, 300, 60);
    test.conditions.drift_uv = 5600;
    const Outcome outcome = bench.run(test);
    check_tracking(bench, test, outcome, 8);
    std::printf("case %s, %s, traffic %+ld uV drifting %+ld uV: final %+d\n", test.label.c_str(),
                conditions_text(test.conditions).c_str(), test.conditions.traffic_uv, test.conditions.drift_uv,
                outcome.codes.back());
  }

  // Hold a centred code through one outside test, after a load and after acquisition
  // Each run is compared with the same run without the burst, whose noise draws are the
  // same, so the code must follow it exactly.
  {
    Scenario loaded_test = loaded("one outside test after a load", 1, -28, -27600, 2100, 12);
    loaded_test.conditions.noise_uv = 300;
    const Scenario acquired_test = traffic("one outside test after acquisition", 1000, 23500, 2400, 300, 30);
    const struct {
      Scenario test;
      int first_test;
      long burst_uv;
    } holds[] = {{loaded_test, 4, 6000}, {acquired_test, 24, -6000}};

    for (const auto& hold : holds) {
      const Outcome clean = bench.run(hold.test);
      const Scenario test = with_burst(hold.test, clean.refine_end, hold.first_test, 1, hold.burst_uv);
      const Outcome outcome = bench.run(test);
      bench.check_value("lone outside results", outcome.rules.lone, 1);
      bench.check_value("confirmed outside results", outcome.rules.confirmed, 0);
      int same = outcome.codes.size() == clean.codes.size();
      for (std::size_t index = 0; same && index < outcome.codes.size(); ++index)
        same = outcome.codes[index] == clean.codes[index];
      bench.check("code unmoved by the burst", same,
                  format("final code %.0f, %.0f without the burst", outcome.codes.back(), clean.codes.back()));
      std::printf("case %s, burst %+ld uV in test %d: %d lone outside result, final %+d, %+d without the burst\n",
                  test.label.c_str(), hold.burst_uv, hold.first_test, outcome.rules.lone, outcome.codes.back(),
                  clean.codes.back());
    }

    // Move one LSB once a second outside test confirms the first
    Scenario confirm_test = loaded_test;
    confirm_test.label = "two outside tests after a load";
    confirm_test = with_burst(confirm_test, load_cycle, 4, 2, 6000);
    const Outcome outcome = bench.run(confirm_test);
    bench.check_value("lone outside results", outcome.rules.lone, 1);
    bench.check_value("confirmed outside results", outcome.rules.confirmed, 1);
    bench.check_value("code changes", code_changes(outcome, load_cycle), 1);
    bench.check_value("confirmed move", outcome.codes.back(), -27);
    std::printf("case %s, burst +6000 uV in tests 4 and 5: %d lone, %d confirmed, final %+d\n",
                confirm_test.label.c_str(), outcome.rules.lone, outcome.rules.confirmed, outcome.codes.back());
  }

  // Undo an overshoot into the zone, then park where it started and pay the owed moves
  {
    const Scenario test = traffic("zone result after an undo", 1000, 24200, -3100, 300, 30);
    const Outcome outcome = bench.run(test);
    check_refinement(bench, test, outcome);
    check_tracking(bench, test, outcome, 8);
    const Rules& rules = outcome.rules;
    bench.check("undone and parked", rules.undone > 0 && rules.parked_after_undo == 1,
                format("%.0f undone moves, %.0f parked after an undo", rules.undone, rules.parked_after_undo));
    bench.check("owed the comparator's offset", rules.owed_after_undo == outcome.offset_lsb && outcome.offset_lsb > 0,
                format("owed %.0f LSB, offset %.0f LSB", rules.owed_after_undo, outcome.offset_lsb));
    bench.check_value("owed moves paid", rules.paid_after_undo, rules.owed_after_undo);
    std::printf("case %s, %s, traffic %+ld uV: %d undone, owed %d LSB and paid %d, final %+d\n", test.label.c_str(),
                conditions_text(test.conditions).c_str(), test.conditions.traffic_uv, rules.undone,
                rules.owed_after_undo, rules.paid_after_undo, outcome.codes.back());
  }

  // Load a stored code with track low and high
  const std::vector<Scenario> loads = {
      loaded("load plus 37, track low", 0, 37, 12000, 800, 4),
      loaded("load minus 22, track low", 0, -22, 12000, 800, 4),
      loaded("load plus zero, track low", 0, 0, 3000, 800, 4),
      loaded("load minus 28 at the centre, track high", 1, -28, -27600, 2100, 12),
      loaded("load plus 45 at the centre, track high", 1, 45, 45300, -1900, 12),
      loaded("load plus 12 far from the centre, track high", 1, 12, 40300, -1600, 40),
      loaded("load minus 50 far from the centre, track high", 1, -50, -9800, 2500, 48),
  };
  for (Scenario test : loads) {
    if (test.label.find("plus zero") != std::string::npos) test.preset_sign = 1;
    const Outcome outcome = bench.run(test);
    const int preset = test.preset_sign ? test.preset_code : -test.preset_code;
    bench.check_value("loaded in cycle 3", outcome.codes[load_cycle - 1], preset);
    const double centre_lsb = static_cast<double>(test.conditions.traffic_uv) / lsb_uv;
    const double zone_lsb = std::abs(static_cast<double>(test.conditions.comparator_uv)) / lsb_uv;
    if (!test.track || std::abs(preset - centre_lsb) < zone_lsb) {
      int held = 1;
      for (std::size_t index = load_cycle - 1; index < outcome.codes.size(); ++index)
        held &= outcome.codes[index] == preset;
      bench.check("loaded code held", held, format("final code %.0f, loaded %.0f", outcome.codes.back(), preset));
    } else {
      // Track without the refinement's offset, so the loop parks on the zone edge
      const double error = std::abs(outcome.codes.back() - centre_lsb);
      bench.check("parked on the zone edge", error <= zone_lsb + 1.0,
                  format("final code %.0f, centre %.3f LSB", outcome.codes.back(), centre_lsb));
    }
    std::printf("case %s, traffic %+ld uV, comparator %+ld uV: final %+d\n", test.label.c_str(),
                test.conditions.traffic_uv, test.conditions.comparator_uv, outcome.codes.back());
  }

  // Read an alternating comparator through the refinement and tracking, and after a load
  {
    Scenario test = traffic("chop lag after the refinement", 8300, 8300, 0, 0, 6);
    test.conditions.alternate = true;
    Outcome outcome = bench.run(test);
    std::printf("case %s, alternating comparator: midpoint %+d, final %+d\n", test.label.c_str(), outcome.refined,
                outcome.codes.back());

    test = loaded("chop lag after a load", 1, -17, -17000, 0, 6);
    test.conditions.alternate = true;
    outcome = bench.run(test);
    std::printf("case %s, alternating comparator: final %+d\n", test.label.c_str(), outcome.codes.back());
  }

  // Reset in the middle of tracking, and restart
  {
    Scenario test = traffic("reset while tracking", 2400, 31800, -1400, 300, 60);
    test.reset_at = traffic_cycle + 22 * test_cycles + 17;
    const Outcome outcome = bench.run(test);
    bench.check_value("search restarted", outcome.search.done, 1);
    std::printf("case %s in cycle %d: search %+d, final %+d\n", test.label.c_str(), test.reset_at,
                signed_code(outcome.search), outcome.codes.back());

    Scenario load_test = loaded("reset while tracking from a loaded code", 1, 20, 26000, 1500, 40);
    load_test.reset_at = 9 * test_cycles + 40;
    const Outcome load_outcome = bench.run(load_test);
    bench.check_value("reloaded in cycle 3", load_outcome.codes[load_cycle - 1], 20);
    std::printf("case %s in cycle %d: final %+d\n", load_test.label.c_str(), load_test.reset_at,
                load_outcome.codes.back());
  }

  std::printf("%d checks\n", bench.checks());
  std::printf("failures = %d\n", bench.failures());
  return bench.failures() == 0 ? 0 : 1;
}
