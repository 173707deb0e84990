// Offset calibration logic bench

#include <algorithm>
#include <array>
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

// Search
constexpr int full_code = 63;
constexpr int spec_cycle_limit = 16;
constexpr int load_cycle = 3;
constexpr int sign_cycle = 4;
constexpr int done_cycle = 10;
constexpr int run_cycles = 30;
constexpr int reset_cycles = 3;
constexpr int seed = 1;
constexpr long search_lsb_uv = 1000;

// Dark sequence
constexpr int trim_sign_cycle = 11;
constexpr int trim_vote_cycle = 16;
constexpr int trim_last_cycle = 21;
constexpr int dark_last_cycle = 62;
constexpr int dark_end_cycle = 64;
constexpr int vote_length = 3;
constexpr int test_cycles = 2 * vote_length;
constexpr int max_walk = 8;

// Tracking
constexpr int settle_cycles = 48;
constexpr int acquisition_stride = 16;
constexpr int count_needed = 5;
constexpr int count_window = 7;

// Plant on the 20 MHz clock
constexpr double half_period_ns = 25;
constexpr double filter_tau_ns = 1000;
constexpr double prbs_period_cycles = 127 * 2.5 / 50;

static_assert(done_cycle <= spec_cycle_limit, "the search must finish within the specification's cycles");
static_assert(trim_last_cycle + vote_length * (max_walk + 1) + 2 * test_cycles <= dark_last_cycle,
              "a walk that turns at its last step must leave two dark tests");

struct State {
  int sign;
  int code;
  int done;
  int cmp_en;
  int chop;
  int avg;
  int trim_sign;
  int trim;
};

constexpr State reset_state{0, 0, 0, 1, 0, 0, 0, 0};

int signed_code(const State& state) { return state.sign ? state.code : -state.code; }
int signed_trim(const State& state) { return state.trim_sign ? state.trim : -state.trim; }

std::string format(const char* pattern, double first, double second = 0, double third = 0, double fourth = 0) {
  char text[200];
  std::snprintf(text, sizeof text, pattern, first, second, third, fourth);
  return text;
}

std::string signed_uv(double value) { return format("%+.0f uV", value); }

// Give the amplifier's differential output for a DAC setting, 1 mV an LSB
long output_uv(long offset_uv, int sign, int code) {
  const long direction = sign ? 1 : -1;
  return offset_uv - direction * code * search_lsb_uv;
}

// Build the expected search after every rising edge from reset release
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
  State result{0, 0, 1, 0, 0, 0, 0, 0};
  if (offset_uv > 0) {
    result.sign = 1;
    result.code = static_cast<int>(std::min<long>(full_code, (offset_uv - 1) / search_lsb_uv));
  } else {
    result.code = static_cast<int>(std::min<long>(full_code, -offset_uv / search_lsb_uv));
  }
  return result;
}

// Decode a 7-bit sign and magnitude word, where sign 1 is positive
int decode(int word) { return (word & 0x40) ? (word & 0x3f) : -(word & 0x3f); }

// Follow the calibration rules one rising edge at a time
// Each decision is read with the chop that was registered when it was taken, which is
// the chop output before the edge. Cycles count rising edges from reset release.
class Algorithm {
 public:
  Algorithm(int track, int load, int preset) : track_(track), load_(load), preset_(preset) {}

  const State& state() const { return now_; }
  int guarded() const { return guarded_; }
  int walk_steps() const { return walk_steps_; }
  int walk_end() const { return walk_end_; }
  int dark_tests() const { return dark_tests_; }

  void edge(int cmp) {
    ++cycle_;
    const int decision = cmp ^ now_.chop;
    if (cycle_ < load_cycle) return;
    switch (phase_) {
      case Phase::search: search(cmp); break;
      case Phase::trim: trim(decision); break;
      case Phase::walk: walk(decision); break;
      case Phase::dark: dark(decision); break;
      case Phase::pause: pause(); break;
      case Phase::track: track(decision); break;
      case Phase::hold: break;
    }
  }

 private:
  enum class Phase { search, trim, walk, dark, pause, track, hold };

  int code() const { return signed_code(now_); }
  int trim_value() const { return signed_trim(now_); }

  void set_code(int value) {
    value = std::clamp(value, -full_code, full_code);
    now_.sign = value > 0;
    now_.code = std::abs(value);
  }

  void set_trim(int value) {
    value = std::clamp(value, -full_code, full_code);
    now_.trim_sign = value > 0;
    now_.trim = std::abs(value);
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
    if (cycle_ == load_cycle) {
      if (!load_) return;
      set_code(decode(preset_ & 0x7f));
      now_.done = 1;
      now_.cmp_en = track_;
      now_.avg = track_;
      if (track_) {
        set_trim(decode(preset_ >> 7));
        last_change_ = cycle_;
        stride_ = 1;
        phase_ = Phase::track;
      } else {
        phase_ = Phase::hold;
      }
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
    phase_ = track_ ? Phase::trim : Phase::hold;
  }

  // Search the trim with chop 1 and set half the result
  void trim(int decision) {
    if (cycle_ == trim_sign_cycle) {
      trim_negative_ = decision;
      trim_search_ = 32;
    } else if (cycle_ < trim_vote_cycle) {
      const int bit = trim_sign_cycle + 6 - cycle_;
      if (decision != trim_negative_) trim_search_ &= ~(1 << bit);
      trim_search_ |= 1 << (bit - 1);
    } else {
      int majority = 0;
      if (!vote(decision, majority)) return;
      const int bit = cycle_ == trim_last_cycle ? 0 : 1;
      if (majority != trim_negative_) trim_search_ &= ~(1 << bit);
      if (bit == 1) {
        trim_search_ |= 1;
      } else {
        const int result = trim_negative_ ? -trim_search_ : trim_search_;
        set_trim(result >= 0 ? (result + 1) / 2 : -((1 - result) / 2));
        now_.chop = 0;
        phase_ = Phase::walk;
        return;
      }
    }
    set_trim(trim_negative_ ? -trim_search_ : trim_search_);
  }

  void walk(int decision) {
    int majority = 0;
    if (!vote(decision, majority)) return;

    const int direction = majority ? 1 : -1;
    if (walk_ == 0) walk_ = direction;
    const bool turned = direction != walk_;
    const bool blocked = std::abs(code() + walk_) > full_code;
    if (!turned && !blocked) {
      set_code(code() + walk_);
      ++walk_steps_;
    }
    if (turned || blocked || walk_steps_ == max_walk) {
      walk_end_ = cycle_;
      end_dark_move(Phase::dark);
    }
  }

  // Leave the dark tests when another would end after the last dark move
  void end_dark_move(Phase next) {
    if (cycle_ + test_cycles <= dark_last_cycle) {
      phase_ = next;
      return;
    }
    now_.cmp_en = 0;
    phase_ = Phase::pause;
  }

  void dark(int decision) {
    int majority = 0;
    if (!vote(decision, majority)) return;
    if (!now_.chop) {
      chop0_vote_ = majority;
      now_.chop = 1;
      return;
    }
    now_.chop = 0;
    ++dark_tests_;
    const int direction = chop0_vote_ ? 1 : -1;
    if (majority == chop0_vote_) set_code(code() + direction);
    else set_trim(trim_value() + direction);
    end_dark_move(Phase::dark);
  }

  void pause() {
    if (cycle_ != dark_end_cycle) return;
    now_.avg = 1;
    now_.cmp_en = 1;
    stride_ = acquisition_stride;
    last_change_ = cycle_;
    phase_ = Phase::track;
  }

  void track(int decision) {
    if (votes_.empty() && !now_.chop) test_start_ = cycle_;
    int majority = 0;
    if (!vote(decision, majority)) return;
    if (!now_.chop) {
      chop0_vote_ = majority;
      now_.chop = 1;
      return;
    }
    now_.chop = 0;

    // A test counts once its first decision, half a cycle before its edge, is 48 cycles
    // or more after the last code change
    const bool counted = test_start_ - last_change_ >= settle_cycles + 1;
    const int direction = chop0_vote_ ? 1 : -1;

    if (majority != chop0_vote_) {
      set_trim(trim_value() + direction);
      if (!counted) return;
      if (stride_ > 1) {
        stride_ = 1;
      } else if (++tally_tests_ == count_window) {
        clear_tally();
      }
      return;
    }

    if (!counted) return;

    if (stride_ > 1) {
      int stride = stride_;
      if (last_move_ == -direction) stride /= 2;
      while (stride > 1 && std::abs(code() + direction * stride) >= full_code) {
        stride /= 2;
        ++guarded_;
      }

      // Leave a step onto full scale to the count
      if (std::abs(code() + direction * stride) >= full_code) {
        stride_ = 1;
        return;
      }
      move(code() + direction * stride);
      stride_ = stride;
      last_move_ = direction;
      return;
    }

    ++tally_tests_;
    int& agreeing = direction > 0 ? tally_ups_ : tally_downs_;
    if (++agreeing == count_needed) {
      move(code() + direction);
      clear_tally();
    } else if (tally_tests_ == count_window) {
      clear_tally();
    }
  }

  void move(int value) {
    const int before = code();
    set_code(value);
    if (code() != before) last_change_ = cycle_;
  }

  void clear_tally() {
    tally_tests_ = 0;
    tally_ups_ = 0;
    tally_downs_ = 0;
  }

  int track_;
  int load_;
  int preset_;

  State now_ = reset_state;
  Phase phase_ = Phase::search;
  int cycle_ = 0;
  std::vector<int> votes_;

  int trim_negative_ = 0;
  int trim_search_ = 0;
  int walk_ = 0;
  int walk_steps_ = 0;
  int walk_end_ = 0;
  int dark_tests_ = 0;
  int chop0_vote_ = 0;

  int test_start_ = 0;
  int last_change_ = 0;
  int stride_ = 1;
  int last_move_ = 0;
  int tally_tests_ = 0;
  int tally_ups_ = 0;
  int tally_downs_ = 0;
  int guarded_ = 0;
};

// Describe the amplifier and the chopped comparator
// The output at code 0 is the dark offset until traffic starts, then the stream's mean.
// The comparator's own offset can drift linearly, and the trim moves the chop-0 trip up
// by its bits' weights and the chop-1 trip down, around the chopper's residual.
struct Conditions {
  double lsb_uv = 1000;
  double dark_uv = 0;
  double traffic_uv = 0;
  int traffic_cycle = dark_end_cycle;
  double comparator_uv = 0;
  double drift_uv = 0;
  int drift_start = 0;
  int drift_cycles = 1;
  double residual_uv = 0;
  double trim_step_uv = 300;
  std::array<double, 6> trim_error{};
  double trim_negative_gain = 1;
  double noise_uv = 0;
  double ripple_uv = 0;
  bool alternate = false;
};

// Unequal trim bits, within the comparator's monotonic budget
constexpr std::array<double, 6> unequal_trim{0.12, -0.08, 0.06, -0.05, 0.03, -0.02};

class Plant {
 public:
  Plant(const Conditions& conditions, std::uint64_t noise_seed, int initial_code)
      : conditions_(conditions), random_(noise_seed), filtered_uv_(output_uv(0, initial_code)) {}

  double centre_uv(int cycle) const {
    return cycle < conditions_.traffic_cycle ? conditions_.dark_uv : conditions_.traffic_uv;
  }

  double output_uv(int cycle, int code) const { return centre_uv(cycle) - code * conditions_.lsb_uv; }

  double comparator_uv(int cycle) const {
    const double progress = std::clamp(static_cast<double>(cycle - conditions_.drift_start) /
                                           conditions_.drift_cycles, 0.0, 1.0);
    return conditions_.comparator_uv + conditions_.drift_uv * progress;
  }

  // Give the trim's shift of the chop-0 trip
  double trim_uv(int trim) const {
    double sum = 0;
    for (int bit = 0; bit < 6; ++bit)
      if (std::abs(trim) & (1 << bit)) sum += conditions_.trim_step_uv * (1 << bit) * (1 + conditions_.trim_error[bit]);
    return trim >= 0 ? sum : -sum * conditions_.trim_negative_gain;
  }

  double trip_uv(int cycle, int chop, int trim) const {
    const double chop0 = comparator_uv(cycle) + trim_uv(trim);
    return chop ? 2 * conditions_.residual_uv - chop0 : chop0;
  }

  // Advance the filter by half a clock period
  void settle(int cycle, int code) {
    const double weight = 1.0 - std::exp(-half_period_ns / filter_tau_ns);
    filtered_uv_ += (output_uv(cycle, code) - filtered_uv_) * weight;
  }

  // Decide under the chop, path and trim that the logic drives in this low phase
  int decide(int cycle, int code, int chop, int avg, int trim) {
    if (conditions_.alternate) {
      last_ = !last_;
      return last_;
    }

    double input_uv = avg ? filtered_uv_ : output_uv(cycle, code);
    if (avg && cycle >= conditions_.traffic_cycle)
      input_uv += conditions_.ripple_uv * std::sin(2 * std::acos(-1.0) * cycle / prbs_period_cycles);
    const double noise_uv = conditions_.noise_uv ? conditions_.noise_uv * gaussian() : 0.0;
    const int above = input_uv + noise_uv > trip_uv(cycle, chop, trim);
    return above ^ chop;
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
  std::mt19937_64 random_;
  double filtered_uv_;
  int last_ = 0;
};

struct Scenario {
  std::string label;
  int track = 1;
  int load = 0;
  int preset = 0;
  Conditions conditions;
  int cycles = dark_end_cycle + 8;
  int reset_at = 0;
  std::uint64_t noise_seed = 1;
};

// Keep the outputs after every rising edge, index 0 at release
struct Outcome {
  std::vector<State> states;
  bool diverged = false;
  int guarded = 0;
  int walk_steps = 0;
  int walk_end = 0;
  int dark_tests = 0;

  int code(int cycle) const { return signed_code(states[cycle]); }
  int trim(int cycle) const { return signed_trim(states[cycle]); }
  int last() const { return static_cast<int>(states.size()) - 1; }
};

struct Case {
  std::string label;
  long offset_uv;
  int reset_at = 0;
  long second_offset_uv = 0;
  bool disturb = false;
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

  // Run a search case with track and load low against the cycle-exact reference
  State run(const Case& test) {
    label_ = test.label;
    disturb_ = false;
    set_mode(0, 0, 0);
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

  // Run a case against the rules and the plant
  // The first cycle whose outputs differ from the rules' is reported, and the
  // cycle-by-cycle comparison stops there, because both then follow other codes.
  Outcome run(const Scenario& test) {
    label_ = test.label;
    disturb_ = false;
    set_mode(test.track, test.load, test.preset);
    Algorithm algorithm(test.track, test.load, test.preset);
    const int initial_code = test.load ? decode(test.preset & 0x7f) : 0;
    Plant plant(test.conditions, test.noise_seed, initial_code);
    plant_ = &plant;

    // The search can leave plus zero, as it always has, and the walk's first vote moves it
    zero_from_ = test.load ? load_cycle : test.track ? trim_last_cycle + vote_length : test.cycles + 1;
    apply_reset(first_run_);
    first_run_ = false;

    Outcome outcome;
    diverged_ = false;
    Algorithm restart(test.track, test.load, test.preset);
    if (test.reset_at > 0) {
      follow("track", algorithm, test.reset_at, outcome);
      apply_reset(false);
      outcome = Outcome{};
      follow("restart", restart, test.cycles - test.reset_at, outcome);
    } else {
      follow("track", algorithm, test.cycles, outcome);
    }

    const Algorithm& last = test.reset_at > 0 ? restart : algorithm;
    outcome.diverged = diverged_;
    outcome.guarded = last.guarded();
    outcome.walk_steps = last.walk_steps();
    outcome.walk_end = last.walk_end();
    outcome.dark_tests = last.dark_tests();
    plant_ = nullptr;
    return outcome;
  }

  void check(const std::string& name, bool passed, const std::string& detail) {
    ++checks_;
    if (passed) return;
    ++failures_;
    std::printf("FAIL %s: %s, %s\n", label_.c_str(), name.c_str(), detail.c_str());
  }

  void check_value(const char* name, int seen, int expected) { compare("outcome", 0, name, seen, expected); }

  void set_label(const std::string& label) { label_ = label; }

 private:
  State observed() const {
    return State{dut_->sign, dut_->code, dut_->done, dut_->cmp_en, dut_->chop, dut_->avg, dut_->trim_sign, dut_->trim};
  }

  void set_mode(int track, int load, int preset) {
    dut_->track = track;
    dut_->load = load;
    dut_->preset = preset;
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
      const State now = observed();
      dut_->cmp = plant_->decide(plant_cycle_, signed_code(now), now.chop, now.avg, signed_trim(now));
    } else if (dut_->cmp_en) {
      dut_->cmp = output_uv(offset_uv_, dut_->sign, dut_->code) > 0;
    }
    dut_->eval();
  }

  // Run one clock cycle, with the filter following the output in each half
  void cycle_with_plant() {
    rising_edge();
    const int value = signed_code(observed());
    plant_->settle(plant_cycle_, value);
    falling_edge();
    plant_->settle(plant_cycle_, value);
  }

  void compare(const char* phase, int cycle, const char* name, int seen, int expected) {
    ++checks_;
    if (seen == expected) return;
    ++failures_;
    std::printf("FAIL %s, %s cycle %d: %s %d, expected %d\n", label_.c_str(), phase, cycle, name, seen, expected);
  }

  void compare_state(const char* phase, int cycle, const State& expected) {
    const State seen = observed();
    compare(phase, cycle, "sign", seen.sign, expected.sign);
    compare(phase, cycle, "code", seen.code, expected.code);
    compare(phase, cycle, "done", seen.done, expected.done);
    compare(phase, cycle, "cmp_en", seen.cmp_en, expected.cmp_en);
    compare(phase, cycle, "chop", seen.chop, expected.chop);
    compare(phase, cycle, "avg", seen.avg, expected.avg);
    compare(phase, cycle, "trim_sign", seen.trim_sign, expected.trim_sign);
    compare(phase, cycle, "trim", seen.trim, expected.trim);
  }

  // Assert reset in the low half and hold it for some cycles
  // At power-up the synchroniser can already hold zero, so no falling edge reaches the
  // state registers and they clear at the first clock edge instead. The immediate
  // clear is therefore checked only from a running sequence.
  void apply_reset(bool power_up) {
    dut_->rst_n = 0;
    dut_->eval();
    if (!power_up) compare_state("reset", 0, reset_state);

    plant_cycle_ = 0;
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

  // Run from reset release to the given cycle against the search reference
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

  // Follow the rules from reset release for some cycles
  void follow(const char* phase, Algorithm& algorithm, int cycles, Outcome& outcome) {
    outcome.states.push_back(observed());
    for (int cycle = 1; cycle <= cycles; ++cycle) {
      algorithm.edge(dut_->cmp);
      rising_edge();

      const State seen = observed();
      if (!diverged_) {
        const int before = failures_;
        compare_state(phase, cycle, algorithm.state());
        diverged_ = failures_ > before;
      }

      // Give zero as sign 0 whenever the logic has set a value itself
      if (cycle >= zero_from_ && seen.code == 0) compare(phase, cycle, "sign of zero code", seen.sign, 0);
      if (seen.trim == 0) compare(phase, cycle, "sign of zero trim", seen.trim_sign, 0);
      outcome.states.push_back(seen);

      plant_cycle_ = cycle;
      plant_->settle(cycle, signed_code(seen));
      falling_edge();
      plant_->settle(cycle, signed_code(seen));
    }
  }

  std::unique_ptr<Voffset_calibration> dut_;
  std::string label_;
  long offset_uv_ = 0;
  Plant* plant_ = nullptr;
  int plant_cycle_ = 0;
  bool disturb_ = false;
  bool diverged_ = false;
  bool first_run_ = true;
  int zero_from_ = 0;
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

Scenario dark(const std::string& label, double dark_uv, double comparator_uv, double noise_uv = 0,
              std::uint64_t noise_seed = 1) {
  Scenario test;
  test.label = label;
  test.conditions.dark_uv = dark_uv;
  test.conditions.traffic_uv = dark_uv;
  test.conditions.comparator_uv = comparator_uv;
  test.conditions.noise_uv = noise_uv;
  test.conditions.trim_error = unequal_trim;
  test.noise_seed = noise_seed;
  return test;
}

Scenario traffic(const std::string& label, double dark_uv, double traffic_uv, double comparator_uv,
                 double noise_uv, int cycles, std::uint64_t noise_seed = 1) {
  Scenario test = dark(label, dark_uv, comparator_uv, noise_uv, noise_seed);
  test.conditions.traffic_uv = traffic_uv;
  test.cycles = cycles;
  return test;
}

int preset_word(int code, int trim) {
  const int code_word = (code > 0 ? 0x40 : 0) | std::abs(code);
  const int trim_word = (trim > 0 ? 0x40 : 0) | std::abs(trim);
  return (trim_word << 7) | code_word;
}

// Load a code and trim in traffic from cycle 0
Scenario loaded(const std::string& label, int track, int preset, double traffic_uv, double comparator_uv,
                int cycles) {
  Scenario test = traffic(label, traffic_uv, traffic_uv, comparator_uv, 0, cycles);
  test.track = track;
  test.load = 1;
  test.preset = preset;
  test.conditions.traffic_cycle = 0;
  return test;
}

// Give the trim that cancels a comparator offset, and the code nearest a centre
int cancelling_trim(const Plant& plant, double comparator_uv, double residual_uv) {
  int best = 0;
  for (int trim = -full_code; trim <= full_code; ++trim)
    if (std::abs(comparator_uv + plant.trim_uv(trim) - residual_uv) <
        std::abs(comparator_uv + plant.trim_uv(best) - residual_uv))
      best = trim;
  return best;
}

// Find the dark sequence's events
struct DarkEvents {
  int walk_end = 0;
  int last_move = 0;
  int avg_rise = 0;
};

DarkEvents dark_events(const Outcome& outcome) {
  DarkEvents events;
  for (int cycle = 1; cycle <= outcome.last(); ++cycle) {
    const State& now = outcome.states[cycle];
    const State& before = outcome.states[cycle - 1];
    if (events.avg_rise == 0 && cycle > trim_last_cycle &&
        (signed_code(now) != signed_code(before) || signed_trim(now) != signed_trim(before)))
      events.last_move = cycle;
    if (now.avg && !before.avg && events.avg_rise == 0) events.avg_rise = cycle;
  }
  return events;
}

// Check the dark sequence's timing and the output it leaves
// The offset is read in cycle 63, so the code and trim must hold from cycle 62 to the
// rise of avg in cycle 64. The output must then lie within one LSB, the residual and half
// the largest trim step of zero.
double check_dark(Bench& bench, const Scenario& test, const Outcome& outcome) {
  const Conditions& conditions = test.conditions;
  const DarkEvents events = dark_events(outcome);
  bench.check_value("avg rises in cycle 64", events.avg_rise, dark_end_cycle);
  bench.check("code and trim still over cycles 63 and 64", events.last_move <= dark_last_cycle,
              format("last move in cycle %.0f", events.last_move));

  const Plant plant(conditions, 1, 0);
  double largest_step = 0;
  for (int trim = -full_code; trim < full_code; ++trim)
    largest_step = std::max(largest_step, std::abs(plant.trim_uv(trim + 1) - plant.trim_uv(trim)));
  const double output = plant.output_uv(dark_end_cycle - 1, outcome.code(dark_end_cycle - 1));
  const double bound = conditions.lsb_uv + std::abs(conditions.residual_uv) + largest_step / 2;
  if (std::abs(conditions.dark_uv) < (full_code - 2) * conditions.lsb_uv)
    bench.check("dark output in cycle 63", std::abs(output) <= bound,
                format("%.0f uV at code %+.0f, bound %.0f uV", output, outcome.code(dark_end_cycle - 1), bound));
  return output;
}

// Give the first cycle from which the code stays within one LSB of its final value
int settled_cycle(const Outcome& outcome, int from) {
  const int final_code = outcome.code(outcome.last());
  int settled_at = outcome.last();
  for (int cycle = outcome.last(); cycle >= from; --cycle) {
    if (std::abs(outcome.code(cycle) - final_code) > 1) break;
    settled_at = cycle;
  }
  return settled_at;
}

// List the code moves of a run, as size and direction
struct Move {
  int cycle;
  int from;
  int to;
};

std::vector<Move> code_moves(const Outcome& outcome, int from) {
  std::vector<Move> moves;
  for (int cycle = std::max(from, 1); cycle <= outcome.last(); ++cycle)
    if (outcome.code(cycle) != outcome.code(cycle - 1))
      moves.push_back({cycle, outcome.code(cycle - 1), outcome.code(cycle)});
  return moves;
}

// Check that neither the code nor the trim wraps or jumps past the largest move
void check_no_wrap(Bench& bench, const Outcome& outcome, int from) {
  int largest_code = 0;
  int largest_trim = 0;
  for (int cycle = std::max(from, trim_last_cycle + 1); cycle <= outcome.last(); ++cycle) {
    largest_code = std::max(largest_code, std::abs(outcome.code(cycle) - outcome.code(cycle - 1)));
    largest_trim = std::max(largest_trim, std::abs(outcome.trim(cycle) - outcome.trim(cycle - 1)));
  }
  bench.check("no code move past the stride", largest_code <= acquisition_stride,
              format("largest code move %.0f", largest_code));
  bench.check("trim steps one at a time", largest_trim <= 1, format("largest trim move %.0f", largest_trim));
}

// Give the probability that a vote of three says "above" for a level delta sigmas over its trip
double vote_above(double delta) {
  const double single = 0.5 * std::erfc(-delta / std::sqrt(2.0));
  return 3 * single * single - 2 * single * single * single;
}

double binomial_tail(int trials, int least, double probability) {
  double sum = 0;
  for (int count = least; count <= trials; ++count) {
    double term = 1;
    for (int index = 0; index < count; ++index) term *= static_cast<double>(trials - index) / (index + 1);
    sum += term * std::pow(probability, count) * std::pow(1 - probability, trials - count);
  }
  return sum;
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

  // Run the named search offsets in both modes against the rules
  before = bench.failures();
  int count = 0;
  for (const Case& search_case : named_cases()) {
    if (search_case.reset_at > 0 || search_case.disturb) continue;
    for (int track = 0; track <= 1; ++track) {
      Scenario test = dark((track ? "track high, " : "track low, ") + search_case.label,
                           static_cast<double>(search_case.offset_uv), 0);
      test.track = track;
      test.conditions.trim_error = {};
      const Outcome outcome = bench.run(test);
      const State expected = settled(search_case.offset_uv);
      bench.check_value("search sign", outcome.states[done_cycle].sign, expected.sign);
      bench.check_value("search code", outcome.states[done_cycle].code, expected.code);
      if (!track) {
        bench.check_value("trim held at zero", outcome.trim(outcome.last()), 0);
        bench.check_value("code held", outcome.code(outcome.last()), outcome.code(done_cycle));
      }
      ++count;
    }
  }
  std::printf("search in both modes, %d runs: %d failed checks\n", count, bench.failures() - before);

  // Run the largest dark offsets with noise
  // The walk is longest when the search leaves nearly one LSB on the side of the
  // comparator's offset and the residual adds to it.
  {
    constexpr double lsb = 850;
    constexpr double largest = 6300;
    constexpr int seeds = 10;
    before = bench.failures();
    int latest_walk = 0;
    int longest_walk = 0;
    int cut_walks = 0;
    int fewest_tests = 99;
    int latest_move = 0;
    double worst_output = 0;
    count = 0;
    for (int side : {1, -1}) {
      for (double residual : {500.0, -500.0}) {
        for (int lean : {1, -1}) {
          for (int codes : {2, 23, 48}) {
           for (std::uint64_t noise_seed = 1; noise_seed <= seeds; ++noise_seed) {
            const double comparator = side * largest;
            const double dark_uv = comparator + side * lean * (codes + 0.95) * lsb;
            Scenario test = dark(format("largest offset %+.0f uV, residual %+.0f uV, amplifier %+.0f uV, seed %.0f",
                                        comparator, residual, dark_uv, noise_seed),
                                 dark_uv, comparator, 600, noise_seed);
            test.conditions.lsb_uv = lsb;
            test.conditions.residual_uv = residual;
            bench.set_label(test.label);
            const Outcome outcome = bench.run(test);
            const double output = check_dark(bench, test, outcome);
            const DarkEvents events = dark_events(outcome);
            latest_walk = std::max(latest_walk, outcome.walk_end);
            longest_walk = std::max(longest_walk, outcome.walk_steps);
            cut_walks += outcome.walk_steps == max_walk;
            fewest_tests = std::min(fewest_tests, outcome.dark_tests);
            latest_move = std::max(latest_move, events.last_move);
            worst_output = std::max(worst_output, std::abs(output));
            ++count;
           }
          }
        }
      }
    }
    std::printf("largest dark offset, +-6300 uV with the search one LSB off, 850 uV LSB, 600 uV noise, %d runs: "
                "longest walk %d steps, %d cut at %d, walk ended by cycle %d, at least %d dark tests, last dark "
                "move in cycle %d, worst output %.0f uV in cycle 63, %d failed checks\n",
                count, longest_walk, cut_walks, max_walk, latest_walk, fewest_tests, latest_move, worst_output,
                bench.failures() - before);
  }

  // Sweep the comparator's offset up to the largest with noise
  // With 600 uV on each decision the bound of one LSB, the residual and half a trim step
  // is a matter of chance, so its share of misses is printed, and every run must meet
  // the 2 mV of the offset row in cycle 64.
  {
    constexpr double lsb = 850;
    constexpr double row_uv = 2000;
    before = bench.failures();
    int over_bound = 0;
    double worst_output = 0;
    count = 0;
    for (double size = 600; size <= 6300; size += 300) {
      for (int side : {1, -1}) {
        for (double residual : {500.0, -500.0}) {
          for (std::uint64_t noise_seed = 1; noise_seed <= 4; ++noise_seed) {
            const double comparator = side * size;
            const double dark_uv = comparator + side * (17 + 0.95) * lsb;
            Scenario test = dark(format("noisy dark sweep, comparator %+.0f uV, residual %+.0f uV, seed %.0f",
                                        comparator, residual, noise_seed),
                                 dark_uv, comparator, 600, noise_seed);
            test.conditions.lsb_uv = lsb;
            test.conditions.residual_uv = residual;
            bench.set_label(test.label);
            const Outcome outcome = bench.run(test);
            const Plant plant(test.conditions, 1, 0);
            const double output = plant.output_uv(dark_end_cycle - 1, outcome.code(dark_end_cycle - 1));
            double largest_step = 0;
            for (int trim = -full_code; trim < full_code; ++trim)
              largest_step = std::max(largest_step, std::abs(plant.trim_uv(trim + 1) - plant.trim_uv(trim)));
            over_bound += std::abs(output) > lsb + std::abs(residual) + largest_step / 2;
            worst_output = std::max(worst_output, std::abs(output));
            bench.check_value("avg rises in cycle 64", dark_events(outcome).avg_rise, dark_end_cycle);
            bench.check("dark output in cycle 63 within the row", std::abs(output) <= row_uv,
                        format("%.0f uV", output));
            ++count;
          }
        }
      }
    }
    std::printf("noisy dark sweep, comparator 600 to 6300 uV of either sign, 850 uV LSB, 600 uV noise, %d runs: "
                "%d over one LSB, the residual and half a trim step, worst output %.0f uV in cycle 63, %d failed "
                "checks\n",
                count, over_bound, worst_output, bench.failures() - before);
  }

  // Sweep the dark sequence without noise
  {
    before = bench.failures();
    int latest_move = 0;
    double worst_output = 0;
    count = 0;
    for (double lsb : {850.0, 1000.0, 1150.0}) {
      for (double comparator = -7100; comparator <= 7100; comparator += 1420) {
        for (double dark_uv = -52300; dark_uv <= 52300; dark_uv += 6970) {
          Scenario test = dark(format("dark sweep, LSB %.0f uV, comparator %+.0f uV, amplifier %+.0f uV", lsb,
                                      comparator, dark_uv),
                               dark_uv, comparator);
          test.conditions.lsb_uv = lsb;
          test.conditions.residual_uv = comparator > 0 ? 400 : -400;
          test.conditions.trim_negative_gain = 1.1;
          bench.set_label(test.label);
          const Outcome outcome = bench.run(test);
          worst_output = std::max(worst_output, std::abs(check_dark(bench, test, outcome)));
          latest_move = std::max(latest_move, dark_events(outcome).last_move);
          ++count;
        }
      }
    }
    std::printf("dark sweep, %d runs without noise: last dark move in cycle %d, worst output %.0f uV in cycle 63, "
                "%d failed checks\n",
                count, latest_move, worst_output, bench.failures() - before);
  }

  // Hold a noisy comparator 0.3 LSB from a code and count wrong-way steps
  // A step goes the wrong way when it moves against the side of the trips' midpoint on
  // which the settled level lies. With the trim some steps off, the comparator keeps an
  // offset z, the two votes see the level at delta - z and delta + z over their trips, and
  // a test goes the wrong way when both votes do. The worst chance q over four trim steps
  // either side is taken, a wrong-way step needs 5 such tests of 7, and a run holds at
  // most one window in 7 tests, which gives the expected count over all seeds. The bound
  // is the least count whose Poisson tail beyond it is under 0.1%.
  {
    constexpr double lsb = 1000;
    constexpr double noise = 600;
    constexpr double offset_from_code = 0.3 * lsb;
    constexpr int cycles = 8000;
    constexpr int seeds = 8;
    const double comparator = 1700;
    const int centre_code = 21;

    Conditions nominal;
    nominal.trim_error = unequal_trim;
    const Plant reference_plant(nominal, 1, 0);
    const int trim = cancelling_trim(reference_plant, comparator, 0);
    double wrong_test = 0;
    for (int offset = -4; offset <= 4; ++offset) {
      const double zone = comparator + reference_plant.trim_uv(trim + offset);
      for (double level : {offset_from_code, offset_from_code - lsb}) {
        const double chop0 = (std::abs(level) - (level > 0 ? zone : -zone)) / noise;
        const double chop1 = (std::abs(level) + (level > 0 ? zone : -zone)) / noise;
        wrong_test = std::max(wrong_test, (1 - vote_above(chop0)) * (1 - vote_above(chop1)));
      }
    }
    const double wrong_window = binomial_tail(count_window, count_needed, wrong_test);
    const double windows = static_cast<double>(seeds) * cycles / (test_cycles * count_window);
    const double expected = windows * wrong_window;
    int bound = 0;
    double tail = 1 - std::exp(-expected);
    for (double term = std::exp(-expected); tail >= 1e-3; ++bound) {
      term *= expected / (bound + 1);
      tail -= term;
    }

    before = bench.failures();
    int wrong_way = 0;
    int steps = 0;
    for (std::uint64_t noise_seed = 1; noise_seed <= seeds; ++noise_seed) {
      Scenario test = loaded(format("noisy comparator 0.3 LSB from a code, seed %.0f", noise_seed), 1,
                             preset_word(centre_code, trim), (centre_code * lsb + offset_from_code),
                             comparator, cycles);
      test.conditions.noise_uv = noise;
      test.noise_seed = noise_seed;
      bench.set_label(test.label);
      const Outcome outcome = bench.run(test);
      for (const Move& move : code_moves(outcome, load_cycle + 1)) {
        const Plant plant(test.conditions, 1, 0);
        const double level = plant.output_uv(move.cycle, move.from);
        wrong_way += (move.to > move.from) != (level > 0);
        ++steps;
      }
      int farthest = 0;
      for (int cycle = load_cycle; cycle <= outcome.last(); ++cycle)
        farthest = std::max(farthest, std::abs(outcome.code(cycle) - centre_code));
      bench.check("code within one LSB of the centre", farthest <= 1, format("farthest %.0f LSB", farthest));
      check_no_wrap(bench, outcome, load_cycle);
    }
    bench.set_label("noisy comparator 0.3 LSB from a code");
    bench.check("wrong-way steps within the bound", wrong_way <= bound,
                format("%.0f wrong-way steps, bound %.0f", wrong_way, bound));
    std::printf("noisy comparator 0.3 LSB from a code, 600 uV noise, %d seeds of %d cycles: %d steps, %d the wrong "
                "way, bound %d (wrong-way test %.4f, window %.2e, expected %.2e), %d failed checks\n",
                seeds, cycles, steps, wrong_way, bound, wrong_test, wrong_window, expected,
                bench.failures() - before);
  }

  // Follow a comparator offset that drifts while tracking
  {
    constexpr int cycles = 12000;
    for (double drift : {2400.0, -2700.0}) {
      const double comparator = -1300;
      const int centre_code = -17;
      Scenario test = loaded(format("comparator drift %+.0f uV", drift), 1, 0, centre_code * 1000.0 - 200,
                             comparator, cycles);
      test.conditions.trim_error = unequal_trim;
      const Plant plant(test.conditions, 1, 0);
      const int start_trim = cancelling_trim(plant, comparator, 0);
      const int end_trim = cancelling_trim(plant, comparator + drift, 0);
      test.preset = preset_word(centre_code, start_trim);
      test.conditions.noise_uv = 300;
      test.conditions.ripple_uv = 150;
      test.conditions.drift_uv = drift;
      test.conditions.drift_start = 1000;
      test.conditions.drift_cycles = 9000;
      bench.set_label(test.label);
      const Outcome outcome = bench.run(test);
      int farthest = 0;
      for (int cycle = load_cycle; cycle <= outcome.last(); ++cycle)
        farthest = std::max(farthest, std::abs(outcome.code(cycle) - centre_code));
      const int final_trim = outcome.trim(outcome.last());
      bench.check("centre held while the comparator drifts", farthest <= 1, format("farthest %.0f LSB", farthest));
      bench.check("trim follows the drift", std::abs(final_trim - end_trim) <= 2,
                  format("trim %+.0f, cancelling %+.0f", final_trim, end_trim));
      check_no_wrap(bench, outcome, load_cycle);
      std::printf("case %s: trim %+d to %+d, cancelling %+d, code within %d LSB of %+d\n", test.label.c_str(),
                  start_trim, final_trim, end_trim, farthest, centre_code);
    }
  }

  // Drive the trim to its clamp
  {
    const struct {
      const char* label;
      double comparator;
      double drift;
      int preset_trim;
    } clamps[] = {
        {"trim clamp from the dark, comparator +22 mV", 22000, 0, 0},
        {"trim clamp from the dark, comparator -22 mV", -22000, 0, 0},
        {"trim driven into its clamp by drift, -61", 17400, 3000, -61},
        {"trim driven into its clamp by drift, +61", -17400, -3000, 61},
    };
    for (const auto& clamp : clamps) {
      Scenario test = traffic(clamp.label, 8300, 8300, clamp.comparator, 300, 3000);
      if (clamp.preset_trim != 0) {
        test = loaded(clamp.label, 1, preset_word(8, clamp.preset_trim), 8300, clamp.comparator, 3000);
        test.conditions.trim_error = unequal_trim;
        test.conditions.noise_uv = 300;
        test.conditions.drift_uv = clamp.drift;
        test.conditions.drift_start = 200;
        test.conditions.drift_cycles = 1000;
      }
      bench.set_label(test.label);
      const Outcome outcome = bench.run(test);
      const int clamp_trim = clamp.comparator > 0 ? -full_code : full_code;
      int wrong_side = 0;
      int at_clamp = 0;
      for (int cycle = trim_last_cycle; cycle <= outcome.last(); ++cycle) {
        wrong_side += outcome.trim(cycle) * clamp_trim < 0;
        at_clamp += outcome.trim(cycle) == clamp_trim;
      }
      bench.check_value("trim at its clamp", outcome.trim(outcome.last()), clamp_trim);
      bench.check_value("trim never on the other side", wrong_side, 0);
      check_no_wrap(bench, outcome, trim_last_cycle + 1);
      std::printf("case %s: trim %+d in cycle %d, %+d at the end, %d cycles at the clamp\n", test.label.c_str(),
                  outcome.trim(trim_last_cycle), trim_last_cycle, outcome.trim(outcome.last()), at_clamp);
    }
  }

  // Drive the code to its clamp
  {
    const struct {
      const char* label;
      double dark_uv;
      double traffic_uv;
    } clamps[] = {
        {"code clamp in traffic, +70 LSB", 5200, 70000},
        {"code clamp in traffic, -70 LSB", -5200, -70000},
        {"code clamp in the dark, +66 LSB", 66400, 66400},
        {"code clamp in the dark, -66 LSB", -66400, -66400},
    };
    for (const auto& clamp : clamps) {
      Scenario test = traffic(clamp.label, clamp.dark_uv, clamp.traffic_uv, 1200, 300, 3000);
      bench.set_label(test.label);
      const Outcome outcome = bench.run(test);
      const int clamp_code = clamp.traffic_uv > 0 ? full_code : -full_code;
      int wrong_side = 0;
      for (int cycle = dark_end_cycle; cycle <= outcome.last(); ++cycle)
        wrong_side += outcome.code(cycle) * clamp_code < 0;
      bench.check_value("code at its clamp", outcome.code(outcome.last()), clamp_code);
      bench.check_value("code never on the other side", wrong_side, 0);
      check_no_wrap(bench, outcome, trim_last_cycle + 1);
      std::printf("case %s: code %+d in cycle 64, %+d at the end\n", test.label.c_str(),
                  outcome.code(dark_end_cycle), outcome.code(outcome.last()));
    }
  }

  // Acquire a stream's mean from the dark code
  // Near 45 LSB the strides never reach full scale, and near 60 LSB the guard must halve
  // them. Acquisition ends when the code stays within one LSB of its final value.
  {
    const struct {
      std::string label;
      double dark_uv;
      double traffic_uv;
      bool guard;
    } acquisitions[] = {
        {"acquire +45 LSB", 3200, 48200, false},
        {"acquire -45 LSB", -2100, -47400, false},
        {"acquire +60 LSB at the guard", 1400, 61600, true},
        {"acquire -60 LSB at the guard", -900, -60800, true},
    };
    for (const auto& acquisition : acquisitions) {
      for (std::uint64_t noise_seed = 1; noise_seed <= 3; ++noise_seed) {
        Scenario test = traffic(acquisition.label + format(", seed %.0f", noise_seed), acquisition.dark_uv,
                                acquisition.traffic_uv, 1800, 600, 4000, noise_seed);
        test.conditions.ripple_uv = 150;
        bench.set_label(test.label);
        const Outcome outcome = bench.run(test);
        const Plant plant(test.conditions, 1, 0);
        const double centre = acquisition.traffic_uv / test.conditions.lsb_uv;

        int largest = 0;
        for (const Move& move : code_moves(outcome, dark_end_cycle + 1)) largest = std::max(largest, std::abs(move.to));
        const int guarded = outcome.guarded;
        const int settled_at = settled_cycle(outcome, dark_end_cycle);
        double worst = 0;
        for (int cycle = outcome.last() - 1000; cycle <= outcome.last(); ++cycle)
          worst = std::max(worst, std::abs(outcome.code(cycle) - centre));
        bench.check("never at the clamp", largest < full_code, format("largest code %.0f", largest));
        bench.check("guard acted as the mean asks", (guarded > 0) == acquisition.guard,
                    format("%.0f guard halvings", guarded));
        bench.check("held near the centre", worst <= 1.5, format("worst %.2f LSB over the last 1000 cycles", worst));
        check_no_wrap(bench, outcome, dark_end_cycle);
        std::printf("case %s: dark code %+d, centre %+.1f, farthest code %d from zero, %d guard halvings, acquired in %d "
                    "cycles (%.1f us), final %+d\n",
                    test.label.c_str(), outcome.code(dark_end_cycle), centre, largest, guarded,
                    settled_at - dark_end_cycle, (settled_at - dark_end_cycle) * 0.05, outcome.code(outcome.last()));
      }
    }
  }

  // Load a stored code and trim in both modes
  {
    const struct {
      const char* label;
      int track;
      int preset;
      int code;
      int trim;
    } loads[] = {
        {"load +37 and trim +12, track low", 0, preset_word(37, 12), 37, 0},
        {"load -22 and trim -40, track low", 0, preset_word(-22, -40), -22, 0},
        {"load plus zero, track low", 0, 0x40, 0, 0},
        {"load -28 and trim +9, track high", 1, preset_word(-28, 9), -28, 9},
        {"load +45 and trim -33, track high", 1, preset_word(45, -33), 45, -33},
        {"load -63 and trim +63, track high", 1, preset_word(-63, 63), -63, 63},
        {"load plus zero code and trim, track high", 1, (0x40 << 7) | 0x40, 0, 0},
        {"load minus zero code and trim, track high", 1, 0, 0, 0},
    };
    for (const auto& load : loads) {
      Scenario test = loaded(load.label, load.track, load.preset, load.code * 1000.0 + 250, 0, 1200);
      const Plant plant(test.conditions, 1, 0);
      test.conditions.comparator_uv = -plant.trim_uv(load.trim);
      bench.set_label(test.label);
      const Outcome outcome = bench.run(test);
      bench.check_value("code loaded in cycle 3", outcome.code(load_cycle), load.code);
      bench.check_value("trim loaded in cycle 3", outcome.trim(load_cycle), load.trim);
      bench.check_value("avg in cycle 3", outcome.states[load_cycle].avg, load.track);
      bench.check_value("cmp_en in cycle 3", outcome.states[load_cycle].cmp_en, load.track);

      // Hold exactly with track low, and near the loaded code and trim with track high
      int code_away = 0;
      int trim_away = 0;
      for (int cycle = load_cycle; cycle <= outcome.last(); ++cycle) {
        code_away = std::max(code_away, std::abs(outcome.code(cycle) - load.code));
        trim_away = std::max(trim_away, std::abs(outcome.trim(cycle) - load.trim));
      }
      bench.check("loaded code held", code_away <= load.track, format("%.0f LSB away", code_away));
      bench.check("loaded trim held", trim_away <= 2 * load.track, format("%.0f steps away", trim_away));
      std::printf("case %s: code %+d, trim %+d, final code %+d, trim %+d\n", test.label.c_str(),
                  outcome.code(load_cycle), outcome.trim(load_cycle), outcome.code(outcome.last()),
                  outcome.trim(outcome.last()));
    }
  }

  // Read an alternating comparator, which shows a chop taken from the wrong cycle
  {
    Scenario test = traffic("chop lag through the dark sequence and tracking", 8300, 8300, 0, 0, 800);
    test.conditions.alternate = true;
    Outcome outcome = bench.run(test);
    std::printf("case %s, alternating comparator: code %+d and trim %+d in cycle 64, final %+d and %+d\n",
                test.label.c_str(), outcome.code(dark_end_cycle), outcome.trim(dark_end_cycle),
                outcome.code(outcome.last()), outcome.trim(outcome.last()));

    test = loaded("chop lag after a load", 1, preset_word(-17, 5), -17000, 0, 800);
    test.conditions.alternate = true;
    outcome = bench.run(test);
    std::printf("case %s, alternating comparator: final code %+d, trim %+d\n", test.label.c_str(),
                outcome.code(outcome.last()), outcome.trim(outcome.last()));
  }

  // Reset in the middle of tracking, and restart
  {
    Scenario test = traffic("reset while tracking", 2400, 31800, -1400, 300, 1400);
    test.reset_at = dark_end_cycle + 22 * test_cycles + 4;
    Outcome outcome = bench.run(test);
    bench.check_value("search restarted", outcome.states[done_cycle].done, 1);
    bench.check_value("avg again in cycle 64", dark_events(outcome).avg_rise, dark_end_cycle);
    std::printf("case %s in cycle %d: search %+d, final %+d\n", test.label.c_str(), test.reset_at,
                signed_code(outcome.states[done_cycle]), outcome.code(outcome.last()));

    test = loaded("reset while tracking from a loaded code", 1, preset_word(20, -7), 26000, 1500, 1000);
    test.reset_at = 9 * test_cycles + 40;
    outcome = bench.run(test);
    bench.check_value("reloaded in cycle 3", outcome.code(load_cycle), 20);
    bench.check_value("trim reloaded in cycle 3", outcome.trim(load_cycle), -7);
    std::printf("case %s in cycle %d: final %+d\n", test.label.c_str(), test.reset_at,
                outcome.code(outcome.last()));
  }

  std::printf("%d checks\n", bench.checks());
  std::printf("failures = %d\n", bench.failures());
  return bench.failures() == 0 ? 0 : 1;
}
