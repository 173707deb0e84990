// Offset calibration search bench

#include <algorithm>
#include <cstdio>
#include <memory>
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

static_assert(done_cycle <= spec_cycle_limit, "the search must finish within the specification's cycles");

struct State {
  int sign;
  int code;
  int done;
  int cmp_en;
};

constexpr State reset_state{0, 0, 0, 1};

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
  State result{0, 0, 1, 0};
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

class Bench {
 public:
  explicit Bench(VerilatedContext* context) : dut_(new Voffset_calibration{context}) {
    dut_->clk = 0;
    dut_->rst_n = 1;
    dut_->cmp = 0;
    dut_->eval();
  }

  ~Bench() { dut_->final(); }

  int failures() const { return failures_; }
  int checks() const { return checks_; }

  State run(const Case& test) {
    label_ = test.label;
    disturb_ = false;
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

 private:
  State observed() const { return State{dut_->sign, dut_->code, dut_->done, dut_->cmp_en}; }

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
    } else if (dut_->cmp_en) {
      dut_->cmp = output_uv(offset_uv_, dut_->sign, dut_->code) > 0;
    }
    dut_->eval();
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
      rising_edge();
      compare_state("reset", cycle, reset_state);
      falling_edge();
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

  std::unique_ptr<Voffset_calibration> dut_;
  std::string label_;
  long offset_uv_ = 0;
  bool disturb_ = false;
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

}  // namespace

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->randReset(2);
  context->randSeed(seed);
  context->commandArgs(argc, argv);

  Bench bench(context.get());

  // Run the named cases
  for (const Case& test : named_cases()) {
    const State result = bench.run(test);
    std::string offsets = signed_uv(test.offset_uv);
    if (test.reset_at > 0) offsets += " then " + signed_uv(test.second_offset_uv);
    std::printf("case %s, %s: sign %d, code %d, done %d\n", test.label.c_str(), offsets.c_str(), result.sign,
                result.code, result.done);
  }

  // Run the sweep
  const std::vector<Case> sweep = sweep_cases();
  const int before = bench.failures();
  for (const Case& test : sweep) bench.run(test);
  std::printf("sweep of %zu offsets from %s to %s: %d failed checks\n", sweep.size(),
              signed_uv(sweep.front().offset_uv).c_str(), signed_uv(sweep.back().offset_uv).c_str(),
              bench.failures() - before);

  std::printf("%d checks\n", bench.checks());
  std::printf("failures = %d\n", bench.failures());
  return bench.failures() == 0 ? 0 : 1;
}
