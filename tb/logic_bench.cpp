#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "Vlogic_bench_top.h"
#include "loop_model.h"
#include "verilated.h"

// BUILDS, STATES AND REGISTERS
enum Build { PRODUCT = 0, LOOP_START = 1, DITHER_START = 2 };
constexpr int LOOP_START_LSB = 9;
constexpr int DITHER_COUNT = 5;
constexpr int DITHER_CODE = 12;

enum State { POWERUP = 0, ACQUIRE = 1, SAR = 2, CALIBRATE = 3, TRACK = 4, STANDBY = 5, CAL_FAIL = 7 };

enum Register { REG_CONTROL = 0, REG_STATUS = 1, REG_COUNT = 2, REG_FINE = 3, REG_UNIT = 4, REG_LOSS = 5 };
constexpr int CONTROL_ENABLE = 1;
constexpr int CONTROL_FORCE = 2;
constexpr int CONTROL_TRACK = 4;
constexpr int CONTROL_OVERRIDE = 8;

constexpr double TCK_800 = 1250.0;
constexpr double TCK_533 = 1876.0;

static std::string format(const char* pattern, ...) {
  char text[512];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

static int ones(uint32_t value) { return __builtin_popcount(value); }

// BENCH
// EARLY is decided on the codes applied at one tick and sampled by the logic at the next.
class Bench {
 public:
  Bench(Vlogic_bench_top& top, const Params& params, double tck, Build build = PRODUCT)
      : top_(top), build_(build) {
    loop.p = params;
    loop.tck = tck;
  }

  Loop loop;
  int ticks = 0;
  int requests = 0;
  int first_lock = -1;
  int lock_drops = 0;
  int last_window = -1;
  int stale_decisions = 0;   // ticks after a read that come before the first held edge is decided
  std::vector<int> states;
  std::vector<int> codes;
  std::vector<std::string> faults;

  void start() {
    // Reset needs a falling edge, also on the very first case.
    top_.which = build_;
    top_.lclk = 0;
    top_.rst_n = 1;
    top_.eval();
    top_.rst_n = 0;
    top_.stby = 0;
    top_.early = 0;
    top_.ovf = 0;
    top_.count_t = 0;
    top_.reg_addr = 0;
    top_.reg_wdata = 0;
    top_.reg_we = 0;
    top_.eval();
    loop.line_count = (build_ == DITHER_START) ? DITHER_COUNT : 0;
    last_code_ = 16;
    last_acqreq_ = false;
    last_ld_ = false;
    last_lock_ = false;
    top_.rst_n = 1;
    top_.eval();
    service();
  }

  void tick() {
    top_.lclk = 1;
    top_.eval();
    ticks++;
    service();
    top_.lclk = 0;
    top_.eval();
  }

  void run(int count) {
    for (int i = 0; i < count; i++) tick();
  }

  bool run_until(const std::function<bool()>& done, int limit) {
    for (int i = 0; i < limit; i++) {
      if (done()) return true;
      tick();
    }
    return done();
  }

  // Runs to LOCK or CAL_FAIL.
  bool lock_up(int limit = 300) {
    run_until([&] { return lock() || cal_fail(); }, limit);
    return lock();
  }

  int read(int address) {
    top_.reg_addr = address;
    tick();
    return top_.reg_rdata;
  }

  void write(int address, int value) {
    top_.reg_addr = address;
    top_.reg_wdata = value;
    top_.reg_we = 1;
    tick();
    top_.reg_we = 0;
    top_.reg_addr = 0;
  }

  // A standby while a request is out stops the receivers before the launch.
  void set_stby(bool value) {
    if (value && top_.acqreq) lose_launch();
    top_.stby = value;
    top_.eval();
  }

  void set_reset(bool asserted) {
    top_.rst_n = !asserted;
    top_.eval();
    if (!asserted) {
      last_acqreq_ = top_.acqreq;
      last_code_ = top_.fine_code;
    }
  }

  int code() const { return top_.fine_code; }
  int count() const { return ones(top_.count_td) - 1; }
  int state() const { return top_.state; }
  bool lock() const { return top_.lock; }
  bool cal_fail() const { return top_.cal_fail; }
  bool pd() const { return top_.pd; }
  bool acqreq() const { return top_.acqreq; }
  bool count_ld() const { return top_.count_ld; }
  uint32_t count_td() const { return top_.count_td; }
  int reg_rdata() const { return top_.reg_rdata; }
  double error() const { return loop.error(loop.line_count, top_.fine_code); }

  int k() const {
    return static_cast<int>(
        std::lround((loop.fixed(code()) + loop.line_count * loop.p.u_bwd + loop.centring) / loop.tck));
  }

  bool visited(int wanted, int from = 0) const {
    for (size_t i = from; i < states.size(); i++)
      if (states[i] == wanted) return true;
    return false;
  }

  // Code at the last TRACK tick before the given tick.
  int last_track_code(int before) const {
    for (int i = before - 1; i >= 0; i--)
      if (states[i] == TRACK) return codes[i];
    return -1;
  }

 private:
  Vlogic_bench_top& top_;
  Build build_;
  int last_code_ = 16;
  bool last_acqreq_ = false;
  bool last_ld_ = false;
  bool last_lock_ = false;
  int line_before_request_ = 0;

  void fault(const std::string& what) {
    if (faults.size() < 3) faults.push_back(what);
  }

  void lose_launch() {
    top_.count_t = 0;
    top_.ovf = 0;
    loop.line_count = line_before_request_;
  }

  void acquire() {
    int count = loop.window(top_.fine_code);
    last_window = count;
    line_before_request_ = loop.line_count;
    if (loop.no_launch || top_.pd || loop.missed_launches > 0) {
      if (loop.missed_launches > 0) loop.missed_launches--;
      lose_launch();
    } else if (count < 0) {
      lose_launch();
    } else if (count >= 32) {
      top_.count_t = 0xffffffffu;
      top_.ovf = 1;
    } else {
      top_.count_t = static_cast<uint32_t>((1ull << (count + 1)) - 1);
      top_.ovf = 0;
      loop.line_count = count;
    }
  }

  void service() {
    int code = top_.fine_code;

    if (top_.acqreq && !last_acqreq_) {
      requests++;
      if (last_code_ != 16 || code != 16)
        fault(format("ACQREQ at tick %d with code %d (tick before: %d)", ticks, code, last_code_));
      acquire();
    }

    if (top_.count_ld) {
      if (last_ld_) fault(format("COUNT_LD high for two ticks at tick %d", ticks));
      loop.line_count = count();
    }

    uint32_t thermometer = top_.count_td;
    if (!(thermometer & 1u) || (thermometer & (thermometer + 1u)))
      fault(format("count_td 0x%08x is not a thermometer at tick %d", thermometer, ticks));
    if (top_.state == TRACK && !top_.count_ld && count() != loop.line_count)
      fault(format("count %d in TRACK against %d held by the line at tick %d", count(), loop.line_count, ticks));

    states.push_back(top_.state);
    codes.push_back(code);
    if (top_.lock && first_lock < 0) first_lock = ticks;
    if (!top_.lock && last_lock_) lock_drops++;

    loop.offset += loop.drift;
    top_.early = loop.early(loop.line_count, code);
    if (top_.acqreq && !last_acqreq_ && top_.count_t != 0) {
      stale_decisions += loop.first_edge_after(loop.next_tick(), loop.line_count, code);
      top_.early = loop.early_at_read(loop.line_count, code);
    }

    last_code_ = code;
    last_acqreq_ = top_.acqreq;
    last_ld_ = top_.count_ld;
    last_lock_ = top_.lock;
  }
};

// VERDICT
struct Outcome {
  bool ok;
  std::string detail;
};

struct Verdict {
  std::vector<std::string> misses;

  void expect(bool ok, const std::string& what) {
    if (!ok) misses.push_back(what);
  }

  Outcome close(const Bench& bench, const std::string& detail) {
    for (const auto& fault : bench.faults) misses.push_back(fault);
    return finish(detail);
  }

  Outcome finish(const std::string& detail) {
    if (misses.empty()) return {true, detail};
    std::string text;
    for (const auto& miss : misses) text += (text.empty() ? "" : "; ") + miss;
    return {false, text + " (" + detail + ")"};
  }
};

struct Corner {
  std::string name;
  Params params;
};

static double expected_unit(const Params& p) { return p.u_bwd / p.lsb; }

static bool dither_ok(const Bench& bench) {
  return std::fabs(bench.error() + bench.loop.p.ap) <= bench.loop.p.lsb + 0.01;
}

static std::string frequency_name(double tck) { return tck == TCK_800 ? "800" : "533"; }

// START-UP AND SWEEP
static Outcome startup(Vlogic_bench_top& top, const Corner& corner, double tck) {
  Verdict verdict;
  Bench bench(top, corner.params, tck);
  bench.start();
  int window = bench.loop.window(16);
  bool locked = bench.lock_up(200);
  int lock_tick = bench.first_lock;
  bench.run(200);
  int unit = bench.read(REG_UNIT);

  verdict.expect(locked, "no LOCK in 200 ticks");
  verdict.expect(!bench.cal_fail(), "CAL_FAIL");
  verdict.expect(bench.lock_drops == 0, format("LOCK dropped %d times", bench.lock_drops));
  verdict.expect(bench.count() == window, format("count %d, window %d", bench.count(), window));
  verdict.expect(bench.requests == 1, format("%d requests", bench.requests));
  verdict.expect(bench.visited(CALIBRATE), "no CALIBRATE");
  verdict.expect(std::fabs(unit - expected_unit(corner.params)) <= 2.0,
                 format("unit_lsb %d against %.2f", unit, expected_unit(corner.params)));
  verdict.expect(dither_ok(bench), format("error %+.1f ps after lock", bench.error()));
  return verdict.close(bench, format("count %d (k %d), unit_lsb %d (%.2f), LOCK at tick %d (%d CK cycles), error %+.1f ps",
                                     bench.count(), bench.k(), unit, expected_unit(corner.params), lock_tick,
                                     8 * lock_tick, bench.error()));
}

// From reset at k = 2, before a calibration. The code must stay at 16 on the tick that reads the
// capture, and the first SAR step must follow the held line's decision at the window's count. The
// first SAR must end within one code of the lock point, and LOCK must come within 400 CK cycles.
static Outcome first_sar_step(Vlogic_bench_top& top, const Corner& corner, double tck) {
  Verdict verdict;
  Bench bench(top, corner.params, tck);
  bench.start();
  int window = bench.loop.window(16);
  double target = 16 - (bench.loop.error(window, 16) + corner.params.ap) / corner.params.lsb;
  int first_step = bench.loop.early(window, 16) ? 24 : 8;
  bool locked = bench.lock_up(200);
  bench.run(20);
  int read_code = -1, step_code = -1, sar_code = -1;
  for (size_t i = 0; i + 1 < bench.states.size(); i++)
    if (bench.states[i] == SAR) {
      read_code = bench.codes[i];
      step_code = bench.codes[i + 1];
      break;
    }
  for (size_t i = 0; i < bench.states.size(); i++)
    if (bench.states[i] == CALIBRATE || bench.states[i] == TRACK) {
      sar_code = bench.codes[i];
      break;
    }

  verdict.expect(bench.stale_decisions == 0, format("%d first decisions before the held edge", bench.stale_decisions));
  verdict.expect(read_code == 16, format("code %d on the read tick", read_code));
  verdict.expect(step_code == first_step, format("first SAR step to code %d, held line asks %d", step_code, first_step));
  verdict.expect(std::fabs(sar_code - target) <= 1.0, format("first SAR ends on code %d against %.1f", sar_code, target));
  verdict.expect(locked && !bench.cal_fail(), "no LOCK");
  verdict.expect(bench.first_lock >= 0 && 8 * bench.first_lock <= 400,
                 format("LOCK after %d CK cycles", 8 * bench.first_lock));
  verdict.expect(bench.count() == window, format("count %d, window %d", bench.count(), window));
  return verdict.close(bench, format("count %d (k %d), first step to %d, first SAR code %d against %.1f, LOCK at tick %d",
                                     bench.count(), bench.k(), step_code, sar_code, target, bench.first_lock));
}

// The window's count is checked at every offset. A run past the line must end in CAL_FAIL.
static Outcome sweep(Vlogic_bench_top& top, const Corner& corner, double tck) {
  Verdict verdict;
  const int points = 24;
  int lowest = 99, highest = -1, past_line = 0;
  for (int i = 0; i < points; i++) {
    Bench bench(top, corner.params, tck);
    bench.loop.offset = bench.loop.within_reach((i + 0.37) * tck / points);
    bench.start();
    int window = bench.loop.window(16);
    bench.lock_up(300);
    bench.run(50);
    std::string where = format("offset %.0f ps", bench.loop.offset);
    if (window >= 32) {
      past_line++;
      verdict.expect(bench.cal_fail(), where + ": run past the line without CAL_FAIL");
      continue;
    }
    lowest = std::min(lowest, window);
    highest = std::max(highest, window);
    verdict.expect(bench.lock() && bench.lock_drops == 0, where + ": no steady LOCK");
    verdict.expect(!bench.cal_fail(), where + ": CAL_FAIL");
    verdict.expect(bench.count() == window, where + format(": count %d, window %d", bench.count(), window));
    verdict.expect(dither_ok(bench), where + format(": error %+.1f ps", bench.error()));
    for (const auto& fault : bench.faults) verdict.expect(false, where + ": " + fault);
  }
  return verdict.finish(format("%d offsets, counts %d to %d, %d past the line", points, lowest, highest, past_line));
}

// CALIBRATION
static Outcome narrow_bank(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Params params = corner.params;
  params.lsb = 0.8 * params.u_bwd / 31.0;
  Bench bench(top, params, TCK_800);
  bench.start();
  bench.run_until([&] { return bench.cal_fail(); }, 200);
  int fail_tick = bench.ticks;
  bench.run(20);
  int status = bench.read(REG_STATUS);
  verdict.expect(bench.cal_fail(), "no CAL_FAIL");
  verdict.expect(bench.first_lock < 0, "LOCK asserted");
  verdict.expect(!(status & 0x20), "calibration still valid");
  return verdict.close(bench, format("%s at tick %d, code %d", bench.cal_fail() ? "CAL_FAIL" : "stopped", fail_tick,
                                     bench.code()));
}

static Outcome wide_bank(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Params params = corner.params;
  params.lsb = params.u_bwd / 2.0;
  Bench bench(top, params, TCK_800);
  bench.loop.offset = bench.loop.within_reach(0);
  bench.start();
  bench.run_until([&] { return bench.cal_fail(); }, 200);
  int fail_tick = bench.ticks;
  verdict.expect(bench.cal_fail(), "no CAL_FAIL");
  verdict.expect(bench.visited(CALIBRATE), "no CALIBRATE");
  verdict.expect(bench.first_lock < 0, "LOCK asserted");
  return verdict.close(bench, format("%s at tick %d, code %d", bench.cal_fail() ? "CAL_FAIL" : "stopped", fail_tick,
                                     bench.code()));
}

static Outcome residual(Vlogic_bench_top& top, const Corner& corner, int units) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  const int run_units = 6;
  bench.loop.offset = bench.loop.offset_for_hold(run_units, 0);
  bench.loop.acquire_error = units;
  bench.start();
  bool locked = bench.lock_up(200);
  bench.run(50);
  int unit = bench.read(REG_UNIT);
  verdict.expect(locked && bench.lock_drops == 0, "no steady LOCK");
  verdict.expect(!bench.cal_fail(), "CAL_FAIL");
  verdict.expect(bench.visited(CALIBRATE), "no CALIBRATE");
  verdict.expect(std::fabs(unit - expected_unit(corner.params)) <= 2.0,
                 format("unit_lsb %d against %.2f", unit, expected_unit(corner.params)));
  verdict.expect(bench.count() == run_units + units, format("count %d", bench.count()));
  verdict.expect(dither_ok(bench), format("error %+.1f ps", bench.error()));
  return verdict.close(bench, format("count %d, code %d, unit_lsb %d (%.2f)", bench.count(), bench.code(), unit,
                                     expected_unit(corner.params)));
}

// At count 31 with the code above 16 the count can only step down, toward the side without room.
// The backward unit is longer than the forward one, so a fitted line always leaves count 31 with
// the code below 16. The held delay is shortened by that mismatch to reach the case.
static Outcome calibrate_at_top(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, 31.9 * corner.params.u_fwd);
  bench.loop.centring = -31 * (corner.params.u_bwd - corner.params.u_fwd);
  bench.loop.offset = bench.loop.offset_for_run(31.1);
  bench.start();
  int window = bench.loop.window(16);
  bool locked = bench.lock_up(200);
  bench.run(50);
  int unit = bench.read(REG_UNIT);
  verdict.expect(window == 31, format("window %d", window));
  verdict.expect(locked && bench.lock_drops == 0 && !bench.cal_fail(), "no steady LOCK");
  verdict.expect(bench.visited(CALIBRATE), "no CALIBRATE");
  verdict.expect(std::fabs(unit - expected_unit(corner.params)) <= 2.0,
                 format("unit_lsb %d against %.2f", unit, expected_unit(corner.params)));
  verdict.expect(bench.count() == 31, format("count %d", bench.count()));
  return verdict.close(bench, format("count %d, code %d, unit_lsb %d at tCK %.0f ps", bench.count(), bench.code(), unit,
                                     bench.loop.tck));
}

// A held delay 0.3 unit longer than the forward run, with the run at 0.05 unit, leaves count 0
// with a residual of -0.25 unit. CALIBRATE can only step the count up from there.
static Outcome calibrate_at_bottom(Vlogic_bench_top& top, const Corner& corner, double ratio) {
  Verdict verdict;
  Params params = corner.params;
  params.lsb = params.u_bwd / ratio;
  Bench bench(top, params, TCK_800);
  bench.loop.offset = bench.loop.offset_for_run(0.05);
  bench.loop.centring = 0.3 * params.u_bwd;
  bench.start();
  int window = bench.loop.window(16);
  bool locked = bench.lock_up(200);
  bench.run(50);
  int unit = bench.read(REG_UNIT);
  verdict.expect(window == 0, format("window %d", window));
  verdict.expect(locked && bench.lock_drops == 0 && !bench.cal_fail(), "no steady LOCK");
  verdict.expect(bench.visited(CALIBRATE), "no CALIBRATE");
  verdict.expect(std::fabs(unit - ratio) <= 2.0, format("unit_lsb %d against %.2f", unit, ratio));
  verdict.expect(bench.count() == 0, format("count %d", bench.count()));
  verdict.expect(dither_ok(bench), format("error %+.1f ps", bench.error()));
  return verdict.close(bench, format("%s, count %d, code %d, unit_lsb %d", bench.cal_fail() ? "CAL_FAIL" : "no CAL_FAIL",
                                     bench.count(), bench.code(), unit));
}

// RE-ACQUISITION
// Walks the code near a rail, then steps the phase by 0.4 tCK toward that rail.
static Outcome reacquire_near_rail(Vlogic_bench_top& top, const Corner& corner, bool top_rail) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(20);

  bench.loop.drift = top_rail ? -1.0 : 1.0;
  bool near = bench.run_until([&] { return top_rail ? bench.code() >= 28 : bench.code() <= 3; }, 600);
  bench.loop.drift = 0;
  verdict.expect(near, "code never reached the rail");

  int requests = bench.requests;
  bench.loop.offset += (top_rail ? -0.4 : 0.4) * bench.loop.tck;
  bench.run_until([&] { return bench.requests > requests; }, 100);
  int request_tick = bench.ticks;
  int from_code = bench.last_track_code(request_tick);
  bool locked = bench.lock_up(200);
  bench.run(50);
  int loss = bench.read(REG_LOSS);

  verdict.expect(bench.requests == requests + 1, format("%d new requests", bench.requests - requests));
  verdict.expect(top_rail ? from_code >= 27 : from_code <= 4, format("re-acquired from code %d", from_code));
  verdict.expect(locked && !bench.cal_fail(), "no LOCK after the re-acquisition");
  verdict.expect(bench.count() == bench.last_window, format("count %d, window %d", bench.count(), bench.last_window));
  verdict.expect(loss == 1, format("loss-of-lock counter %d", loss));
  return verdict.close(bench, format("re-acquired from code %d, relocked at count %d", from_code, bench.count()));
}

// Slow drift across a code rail: one count step with the delay kept, LOCK held throughout.
static Outcome count_step(Vlogic_bench_top& top, const Corner& corner, bool up) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.loop.offset = bench.loop.offset_for_run(10.0);
  bench.start();
  bool locked = bench.lock_up(200);
  bench.run(20);
  int start_count = bench.count();
  int drops = bench.lock_drops;
  int loads = 0;
  bench.loop.drift = up ? -1.0 : 1.0;
  for (int i = 0; i < 600 && bench.count() == start_count; i++) {
    bench.tick();
    loads += bench.count_ld();
  }
  int step_code = bench.code();
  bench.loop.drift = 0;
  bench.run(40);
  verdict.expect(locked, "no first LOCK");
  verdict.expect(bench.count() == start_count + (up ? 1 : -1), format("count %d from %d", bench.count(), start_count));
  verdict.expect(loads == 1, format("%d count loads", loads));
  verdict.expect(bench.requests == 1, format("%d requests", bench.requests));
  verdict.expect(bench.lock() && bench.lock_drops == drops, "LOCK dropped");
  verdict.expect(dither_ok(bench), format("error %+.1f ps", bench.error()));
  return verdict.close(bench, format("count %d to %d, code %d after the step", start_count, bench.count(), step_code));
}

// Random drift within ±1 ps a tick, changed every 50 ticks, with a fixed seed.
static Outcome temperature_walk(Vlogic_bench_top& top, const Corner& corner, double tck) {
  Verdict verdict;
  Bench bench(top, corner.params, tck);
  bench.start();
  bench.lock_up(200);
  uint32_t seed = 12345u;
  auto next = [&seed] {
    seed = seed * 1664525u + 1013904223u;
    return seed / 4294967296.0;
  };
  int lowest = 31, highest = 0;
  for (int block = 0; block < 200; block++) {
    bench.loop.drift = 2.0 * next() - 1.0;
    for (int i = 0; i < 50 && !bench.cal_fail(); i++) {
      bench.tick();
      lowest = std::min(lowest, bench.count());
      highest = std::max(highest, bench.count());
    }
  }
  bench.loop.drift = 0;
  bool locked = bench.lock_up(200);
  verdict.expect(!bench.cal_fail(), format("CAL_FAIL at tick %d", bench.ticks));
  verdict.expect(locked, "no LOCK at the end");
  verdict.expect(!locked || dither_ok(bench), format("error %+.1f ps at LOCK, code %d", bench.error(), bench.code()));
  return verdict.close(bench, format("10000 ticks, counts %d to %d, %d requests, ends in state %d at count %d, code %d",
                                     lowest, highest, bench.requests, bench.state(), bench.count(), bench.code()));
}

// Drift past a rail of the line: the re-acquisition must land on the other k.
static Outcome drift_to_rail(Vlogic_bench_top& top, const Corner& corner, bool top_rail) {
  Verdict verdict;
  // The top rail starts at k = 2, with the run just inside count 31 to keep the held error at its least.
  // The bottom rail starts at k = 1, because the window never reaches k = 3.
  double tck = top_rail ? 32.2 * corner.params.u_fwd : TCK_800;
  Bench bench(top, corner.params, tck);
  bench.loop.offset = bench.loop.offset_for_run(top_rail ? 31.45 : 0.3);
  if (top_rail && bench.loop.fixed(16) < tck) bench.loop.offset += tck;
  if (!top_rail && bench.loop.launch_cycles(16) == 2) bench.loop.offset -= tck;
  bench.start();
  bool locked = bench.lock_up(200);
  bench.run(20);
  int start_count = bench.count();
  int start_k = bench.k();
  verdict.expect(locked, "no first LOCK");
  verdict.expect(start_count == (top_rail ? 31 : 0), format("first lock at count %d", start_count));

  bench.loop.drift = top_rail ? -1.0 : 1.0;
  bench.run_until([&] { return bench.requests > 1 || bench.cal_fail(); }, 1000);
  bench.loop.drift = 0;
  int from_code = bench.last_track_code(bench.ticks);
  locked = bench.lock_up(200);
  bench.run(50);
  int loss = bench.read(REG_LOSS);

  verdict.expect(bench.requests == 2, format("%d requests", bench.requests));
  verdict.expect(from_code == (top_rail ? 31 : 0), format("re-acquired from code %d", from_code));
  verdict.expect(locked && !bench.cal_fail(), "no LOCK after the re-acquisition");
  verdict.expect(bench.k() == start_k + (top_rail ? -1 : 1), format("k %d after %d", bench.k(), start_k));
  verdict.expect(bench.count() == bench.last_window, format("count %d, window %d", bench.count(), bench.last_window));
  verdict.expect(loss == 1, format("loss-of-lock counter %d", loss));
  return verdict.close(bench, format("count %d (k %d) to count %d (k %d) at tCK %.0f ps", start_count, start_k,
                                     bench.count(), bench.k(), tck));
}

// A window that reads count 0 whatever the phase, so the loop would hunt at the bottom rail.
static Outcome hunting_guard(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.loop.offset = bench.loop.offset_for_run(0.3);
  bench.loop.stuck_count = 0;
  bench.start();
  bool locked = bench.lock_up(200);
  int lock_count = bench.first_lock;
  bench.loop.drift = 1.0;
  bench.run_until([&] { return bench.cal_fail(); }, 1000);
  bench.loop.drift = 0;
  int fail_tick = bench.ticks;
  bench.run(10);
  int loss = bench.read(REG_LOSS);
  verdict.expect(locked, "no first LOCK");
  verdict.expect(bench.cal_fail(), "no CAL_FAIL");
  verdict.expect(bench.requests == 2, format("%d requests", bench.requests));
  verdict.expect(bench.lock_drops == 1, format("LOCK dropped %d times", bench.lock_drops));
  verdict.expect(loss == 2, format("loss-of-lock counter %d", loss));
  return verdict.close(bench, format("first LOCK at tick %d, CAL_FAIL at tick %d after %d requests", lock_count,
                                     fail_tick, bench.requests));
}

// STANDBY AND CLOCK
// LCLK stops with the receivers, after the given number of edges with STBY high.
static Outcome standby(Vlogic_bench_top& top, const Corner& corner, int late_edges) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(20);
  int code = bench.code();
  int count = bench.count();
  int requests = bench.requests;

  bench.set_stby(true);
  verdict.expect(bench.pd() && !bench.lock() && bench.state() == STANDBY,
                 format("at STBY rise: pd %d, lock %d, state %d", bench.pd(), bench.lock(), bench.state()));
  bench.run(late_edges);
  int held_code = bench.code();
  bench.set_stby(false);
  verdict.expect(!bench.pd(), "PD still high after STBY fell");
  verdict.expect(bench.state() == STANDBY, format("state %d before LCLK returns", bench.state()));

  int back = bench.ticks;
  bench.run_until([&] { return bench.state() == TRACK; }, 20);
  int resume_code = bench.code();
  bool locked = bench.lock_up(40);
  int relock = bench.ticks - back;
  bench.run(30);

  verdict.expect(std::abs(held_code - code) <= late_edges, format("code %d held as %d", code, held_code));
  verdict.expect(bench.visited(STANDBY, back) && bench.visited(POWERUP, back), "no STANDBY and POWERUP after return");
  verdict.expect(std::abs(resume_code - code) <= late_edges + 1, format("TRACK resumed at code %d from %d", resume_code, code));
  verdict.expect(bench.count() == count, format("count %d from %d", bench.count(), count));
  verdict.expect(bench.requests == requests, "ACQREQ after standby");
  verdict.expect(locked && !bench.cal_fail(), "no LOCK after standby");
  return verdict.close(bench, format("held count %d, code %d, resumed at code %d, LOCK %d ticks after LCLK returned",
                                     count, code, resume_code, relock));
}

static Outcome standby_uncalibrated(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.run_until([&] { return bench.state() == ACQUIRE; }, 20);
  bench.set_stby(true);
  verdict.expect(bench.pd(), "PD low with STBY high");
  bench.set_stby(false);
  int back = bench.ticks;
  int requests = bench.requests;
  bool locked = bench.lock_up(200);
  bench.run(30);
  int unit = bench.read(REG_UNIT);
  verdict.expect(bench.visited(POWERUP, back), "no POWERUP after standby");
  verdict.expect(bench.requests > requests, "no ACQREQ after standby");
  verdict.expect(bench.visited(CALIBRATE, back), "no CALIBRATE after standby");
  verdict.expect(locked && !bench.cal_fail(), "no LOCK");
  verdict.expect(std::fabs(unit - expected_unit(corner.params)) <= 2.0, format("unit_lsb %d", unit));
  return verdict.close(bench, format("%d requests after standby, count %d, unit_lsb %d", bench.requests - requests,
                                     bench.count(), unit));
}

static Outcome clock_stop(Vlogic_bench_top& top, const Corner& corner, double restart_tck) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(20);
  int drops = bench.lock_drops;
  bool same = restart_tck == TCK_800;

  // Three LSBs of warming while the clock is off.
  if (same) bench.loop.offset += 3 * corner.params.lsb;
  bench.loop.tck = restart_tck;
  int window = bench.loop.window(16);
  bench.run_until([&] { return bench.requests > 1 || bench.cal_fail(); }, same ? 200 : 100);
  bool locked = bench.lock_up(200);
  bench.run(50);
  if (same) {
    verdict.expect(bench.requests == 1, format("%d requests", bench.requests));
    verdict.expect(bench.lock_drops == drops, "LOCK dropped");
  } else {
    verdict.expect(bench.requests == 2, format("%d requests", bench.requests));
    verdict.expect(bench.count() == window, format("count %d, window %d", bench.count(), window));
  }
  verdict.expect(locked && !bench.cal_fail(), "no LOCK after the restart");
  verdict.expect(dither_ok(bench), format("error %+.1f ps", bench.error()));
  return verdict.close(bench, format("restart at tCK %.0f ps, count %d, %d requests", restart_tck, bench.count(),
                                     bench.requests));
}

static Outcome acquisition_fails(Vlogic_bench_top& top, const Corner& corner, double tck, bool no_launch) {
  Verdict verdict;
  Bench bench(top, corner.params, tck);
  bench.loop.no_launch = no_launch;
  int window = bench.loop.window(16);
  if (!no_launch) verdict.expect(window >= 32, format("window %d does not reach past the line", window));
  bench.start();
  bench.run_until([&] { return bench.cal_fail(); }, 100);
  bench.run(20);
  verdict.expect(bench.cal_fail(), "no CAL_FAIL");
  verdict.expect(bench.requests == 2, format("%d requests", bench.requests));
  verdict.expect(bench.first_lock < 0, "LOCK asserted");
  return verdict.close(bench, format("window %d, %d requests", no_launch ? -1 : window, bench.requests));
}

// A standby must leave CAL_FAIL in place, with LCLK stopping at once and with one late edge.
static Outcome standby_in_cal_fail(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.loop.no_launch = true;
  bench.start();
  bench.run_until([&] { return bench.cal_fail(); }, 100);
  int fail_tick = bench.ticks;
  bench.run(5);
  int low_ticks = 0;
  for (int late_edges : {0, 1}) {
    bench.set_stby(true);
    bench.run(late_edges);
    bench.set_stby(false);
    for (int i = 0; i < 12; i++) {
      bench.tick();
      low_ticks += !bench.cal_fail();
    }
  }
  int status = bench.read(REG_STATUS);
  verdict.expect(fail_tick < 100, "no CAL_FAIL before the standby");
  verdict.expect(low_ticks == 0, format("CAL_FAIL low for %d ticks after STBY", low_ticks));
  verdict.expect(bench.state() == CAL_FAIL, format("state %d after the standby", bench.state()));
  verdict.expect(bench.requests == 2, format("%d requests", bench.requests));
  verdict.expect(!(status & 0x20), "calibration valid");
  return verdict.close(bench, format("CAL_FAIL at tick %d, held through two standbys, %d requests", fail_tick,
                                     bench.requests));
}

// A 0.4 tCK phase step makes a locked, calibrated part re-acquire. The interruption lands on each tick
// from the entry to ACQUIRE to the third tick of TRACK, one run a tick.
enum Interruption { STANDBY_CLOCK_STOPPED, STANDBY_LATE_EDGE, ENABLE_CLEARED };

static Outcome interrupted_reacquire(Vlogic_bench_top& top, const Corner& corner, Interruption kind) {
  Verdict verdict;
  const int span = 8;
  std::string counts;
  for (int offset = 0; offset < span; offset++) {
    Bench bench(top, corner.params, TCK_800);
    bench.start();
    bench.lock_up(200);
    bench.run(10);
    bench.loop.offset += 0.4 * bench.loop.tck;
    bench.run_until([&] { return bench.state() == ACQUIRE; }, 100);
    bench.run(offset);
    int state = bench.state();

    if (kind == ENABLE_CLEARED) {
      bench.write(REG_CONTROL, CONTROL_TRACK);
      bench.run(6);
      bench.write(REG_CONTROL, CONTROL_ENABLE | CONTROL_TRACK);
    } else {
      bench.set_stby(true);
      if (kind == STANDBY_LATE_EDGE) bench.tick();
      bench.set_stby(false);
    }
    int back = bench.ticks;
    bool locked = bench.lock_up(100);
    bench.run(30);
    int loss = bench.read(REG_LOSS);
    int window = bench.loop.window(16);

    std::string where = format("tick %d (state %d)", offset, state);
    verdict.expect(locked && !bench.cal_fail(), where + ": no LOCK");
    verdict.expect(bench.lock_drops == 1, where + format(": LOCK dropped %d times", bench.lock_drops));
    verdict.expect(bench.count() == window, where + format(": count %d, window %d", bench.count(), window));
    verdict.expect(dither_ok(bench), where + format(": error %+.1f ps", bench.error()));
    verdict.expect(!bench.visited(CALIBRATE, back), where + ": CALIBRATE on a calibrated part");
    verdict.expect(loss == 1, where + format(": loss-of-lock counter %d", loss));
    for (const auto& fault : bench.faults) verdict.expect(false, where + ": " + fault);
    counts += format("%s%d", offset ? " " : "", bench.count());
  }
  return verdict.finish(format("%d ticks, final counts %s", span, counts.c_str()));
}

// The first request of the re-acquisition fires no launch, and a standby cuts the second. The miss
// that follows is no proof of a bad part, so CAL_FAIL must not outlast the standby.
static Outcome standby_on_retry(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  std::string counts;
  for (int late_edges : {0, 1}) {
    Bench bench(top, corner.params, TCK_800);
    bench.start();
    bench.lock_up(200);
    bench.run(10);
    int requests = bench.requests;
    bench.loop.offset += 0.4 * bench.loop.tck;
    bench.loop.missed_launches = 1;
    bench.run_until([&] { return bench.requests == requests + 2; }, 100);
    bench.set_stby(true);
    bench.run(late_edges);
    bench.set_stby(false);
    bool locked = bench.lock_up(100);
    bench.run(30);
    int unit = bench.read(REG_UNIT);
    int window = bench.loop.window(16);

    std::string where = format("%d late edges", late_edges);
    verdict.expect(locked && !bench.cal_fail(), where + ": no LOCK");
    verdict.expect(bench.count() == window, where + format(": count %d, window %d", bench.count(), window));
    verdict.expect(std::fabs(unit - expected_unit(corner.params)) <= 2.0, where + format(": unit_lsb %d", unit));
    verdict.expect(dither_ok(bench), where + format(": error %+.1f ps", bench.error()));
    for (const auto& fault : bench.faults) verdict.expect(false, where + ": " + fault);
    counts += format("%s%d", late_edges ? " and " : "", bench.count());
  }
  return verdict.finish("relocked at counts " + counts);
}

// REGISTERS
static Outcome register_reset(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  const int expected[8] = {CONTROL_ENABLE | CONTROL_TRACK, POWERUP << 2, 0, 16, 0, 0, 0, 0};
  std::string values;
  for (int address = 0; address < 8; address++) {
    int value = bench.read(address);
    values += format("%s%d", address ? " " : "", value);
    verdict.expect(value == expected[address], format("address %d reads %d, not %d", address, value, expected[address]));
  }
  return verdict.close(bench, "reads " + values);
}

static Outcome register_locked(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(10);
  int status = bench.read(REG_STATUS);
  int count = bench.read(REG_COUNT);
  int code = bench.code();
  int fine = bench.read(REG_FINE);
  int unit = bench.read(REG_UNIT);
  int loss = bench.read(REG_LOSS);
  verdict.expect(status == (0x20 | TRACK << 2 | 1), format("status 0x%02x", status));
  verdict.expect(count == bench.count(), format("count reads %d, port %d", count, bench.count()));
  verdict.expect(fine == code, format("fine code reads %d, port %d", fine, code));
  verdict.expect(std::fabs(unit - expected_unit(corner.params)) <= 2.0, format("unit_lsb reads %d", unit));
  verdict.expect(loss == 0, format("loss-of-lock counter %d", loss));
  return verdict.close(bench, format("status 0x%02x, count %d, code %d, unit_lsb %d", status, count, fine, unit));
}

static Outcome register_enable(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(10);
  int requests = bench.requests;
  int code = bench.code();
  bench.write(REG_CONTROL, CONTROL_TRACK);
  bench.tick();
  code = bench.code();
  int off = bench.ticks;
  bench.run(20);
  bool held = true;
  for (size_t i = off; i < bench.states.size(); i++) held = held && bench.states[i] == POWERUP;
  verdict.expect(held && !bench.lock(), "not held in POWERUP with LOCK low");
  verdict.expect(bench.code() == code, format("code %d from %d", bench.code(), code));
  bench.write(REG_CONTROL, CONTROL_ENABLE | CONTROL_TRACK);
  int on = bench.ticks;
  bool locked = bench.lock_up(30);
  verdict.expect(locked, "no LOCK after enable");
  verdict.expect(bench.requests == requests, "ACQREQ after enable");
  return verdict.close(bench, format("relocked %d ticks after enable", bench.ticks - on));
}

static Outcome register_force(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(10);
  int requests = bench.requests;
  bench.write(REG_CONTROL, CONTROL_ENABLE | CONTROL_TRACK | CONTROL_FORCE);
  int forced = bench.ticks;
  bench.run_until([&] { return !bench.lock(); }, 5);
  bool locked = bench.lock_up(100);
  bench.run(20);
  int loss = bench.read(REG_LOSS);
  int control = bench.read(REG_CONTROL);
  verdict.expect(bench.requests == requests + 1, format("%d new requests", bench.requests - requests));
  verdict.expect(!bench.visited(CALIBRATE, forced), "CALIBRATE on a calibrated part");
  verdict.expect(locked && !bench.cal_fail(), "no LOCK");
  verdict.expect(loss == 0, format("loss-of-lock counter %d", loss));
  verdict.expect(control == (CONTROL_ENABLE | CONTROL_TRACK), format("control reads %d", control));
  return verdict.close(bench, format("count %d after the forced acquisition", bench.count()));
}

static Outcome register_track(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(10);
  bench.write(REG_CONTROL, CONTROL_ENABLE);
  int code = bench.code();
  int count = bench.count();
  bench.loop.drift = 2.0;
  bench.run(40);
  bench.loop.drift = 0;
  verdict.expect(bench.code() == code && bench.count() == count, format("code %d from %d", bench.code(), code));
  int requests = bench.requests;
  bench.write(REG_CONTROL, CONTROL_ENABLE | CONTROL_TRACK);
  bench.run(40);
  verdict.expect(bench.lock() && dither_ok(bench), format("no LOCK, error %+.1f ps", bench.error()));
  verdict.expect(bench.requests == requests, "ACQREQ after tracking resumed");
  return verdict.close(bench, format("held code %d over 80 ps of drift, then tracked to %d", code, bench.code()));
}

static Outcome register_override(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(10);
  int requests = bench.requests;
  int code = bench.code();
  int forced = code > 16 ? code - 5 : code + 5;
  bench.write(REG_FINE, forced);
  bench.write(REG_CONTROL, CONTROL_ENABLE | CONTROL_TRACK | CONTROL_OVERRIDE);
  bench.run(2);
  bool held = true;
  for (int i = 0; i < 10; i++) {
    held = held && bench.code() == forced;
    bench.tick();
  }
  int fine = bench.read(REG_FINE);
  verdict.expect(held, format("code %d under override %d", bench.code(), forced));
  verdict.expect(fine == forced, format("fine code reads %d", fine));
  bench.write(REG_CONTROL, CONTROL_ENABLE | CONTROL_TRACK);
  bench.run(40);
  verdict.expect(bench.lock() && dither_ok(bench), format("no LOCK after override, error %+.1f ps", bench.error()));
  verdict.expect(bench.requests == requests, "ACQREQ after override");
  return verdict.close(bench, format("code %d forced to %d, tracked back to %d", code, forced, bench.code()));
}

static Outcome register_loss_clear(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(10);
  bench.loop.offset += 0.4 * bench.loop.tck;
  bench.run_until([&] { return bench.requests > 1; }, 100);
  bench.lock_up(100);
  int before = bench.read(REG_LOSS);
  bench.write(REG_LOSS, 0xff);
  int after = bench.read(REG_LOSS);
  verdict.expect(before == 1, format("counter %d after one loss", before));
  verdict.expect(after == 0, format("counter %d after the write", after));
  return verdict.close(bench, format("counter %d, then %d after the write", before, after));
}

// An override to code 31 and a track hold over 120 ps of drift must keep LOCK low, and the walk
// back after the release is neither a loss nor a re-acquisition.
static Outcome held_track(Vlogic_bench_top& top, const Corner& corner, bool with_override) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(10);
  int requests = bench.requests;
  int code = bench.code();

  if (with_override) {
    bench.write(REG_FINE, 31);
    bench.write(REG_CONTROL, CONTROL_ENABLE | CONTROL_TRACK | CONTROL_OVERRIDE);
  } else {
    bench.write(REG_CONTROL, CONTROL_ENABLE);
    bench.loop.drift = 2.0;
  }
  bench.tick();
  int high_ticks = 0;
  for (int i = 0; i < 60; i++) {
    bench.tick();
    high_ticks += bench.lock();
  }
  bench.loop.drift = 0;
  double held_error = bench.error();
  int held_code = bench.code();

  bench.write(REG_CONTROL, CONTROL_ENABLE | CONTROL_TRACK);
  int released = bench.ticks;
  bool locked = bench.lock_up(100);
  int relock = bench.ticks - released;
  bench.run(40);
  int loss = bench.read(REG_LOSS);

  verdict.expect(high_ticks == 0, format("LOCK high for %d ticks at code %d, error %+.1f ps", high_ticks, held_code,
                                         held_error));
  verdict.expect(locked && !bench.cal_fail() && bench.lock(), "no LOCK after the release");
  verdict.expect(bench.requests == requests, format("%d requests after the release", bench.requests - requests));
  verdict.expect(loss == 0, format("loss-of-lock counter %d", loss));
  verdict.expect(dither_ok(bench), format("error %+.1f ps", bench.error()));
  return verdict.close(bench, format("code %d held at %d (error %+.1f ps), LOCK %d ticks after the release at code %d",
                                     code, held_code, held_error, relock, bench.code()));
}

// Three losses, each relocked, then a clear written on the edge of the fourth. A first run finds that
// edge, and a second identical run writes on it.
static Outcome loss_clear_on_loss(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  int loss_tick = -1, before = -1, after = -1;
  bool on_loss = false;
  for (int pass = 0; pass < 2; pass++) {
    Bench bench(top, corner.params, TCK_800);
    bench.start();
    bench.lock_up(200);
    bench.run(10);
    for (int i = 0; i < 3; i++) {
      int requests = bench.requests;
      bench.loop.offset = bench.loop.within_reach(bench.loop.offset + 0.4 * bench.loop.tck);
      bench.run_until([&] { return bench.requests > requests; }, 100);
      bench.lock_up(100);
      bench.run(10);
    }
    before = bench.read(REG_LOSS);
    bench.loop.offset = bench.loop.within_reach(bench.loop.offset + 0.4 * bench.loop.tck);
    if (pass == 0) {
      bench.run_until([&] { return bench.state() != TRACK; }, 100);
      loss_tick = bench.ticks;
      continue;
    }
    bench.run(loss_tick - 1 - bench.ticks);
    bench.write(REG_LOSS, 0xff);
    on_loss = bench.state() == ACQUIRE;
    bench.lock_up(100);
    after = bench.read(REG_LOSS);
    for (const auto& fault : bench.faults) verdict.expect(false, fault);
  }
  verdict.expect(before == 3, format("counter %d after three losses", before));
  verdict.expect(on_loss, "the write missed the edge of the fourth loss");
  verdict.expect(after == 1, format("counter %d after a clear on the edge of a loss", after));
  return verdict.finish(format("counter %d, clear on the edge of the fourth loss at tick %d, then %d", before,
                               loss_tick, after));
}

// RESET AND START MODES
static Outcome reset_in_track(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800);
  bench.start();
  bench.lock_up(200);
  bench.run(10);
  bench.set_reset(true);
  verdict.expect(!bench.acqreq() && bench.code() == 16 && bench.count_td() == 1u && !bench.lock() &&
                     bench.state() == POWERUP && !bench.cal_fail() && !bench.count_ld() && bench.reg_rdata() == 0,
                 format("in reset: acqreq %d, code %d, count_td 0x%x, lock %d, state %d", bench.acqreq(), bench.code(),
                        bench.count_td(), bench.lock(), bench.state()));
  bench.set_reset(false);
  int released = bench.ticks;
  bool locked = bench.lock_up(200);
  verdict.expect(locked && !bench.cal_fail(), "no LOCK after reset");
  verdict.expect(bench.requests == 2, format("%d requests", bench.requests));
  verdict.expect(bench.visited(CALIBRATE, released), "no CALIBRATE after reset");
  return verdict.close(bench, format("relocked at count %d", bench.count()));
}

static Outcome loop_start(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800, LOOP_START);
  bench.start();
  verdict.expect(bench.acqreq() && bench.code() == 16, "no ACQREQ with code 16 out of reset");
  bool locked = bench.lock_up(60);
  int lock_tick = bench.first_lock;
  bench.run(20);
  int unit = bench.read(REG_UNIT);
  verdict.expect(locked && !bench.cal_fail(), "no LOCK");
  verdict.expect(!bench.visited(CALIBRATE), "CALIBRATE with the valid flag set");
  verdict.expect(unit == LOOP_START_LSB, format("unit_lsb %d", unit));
  verdict.expect(bench.count() == bench.last_window, format("count %d, window %d", bench.count(), bench.last_window));
  return verdict.close(bench, format("LOCK at tick %d (%d CK cycles), count %d", lock_tick, 8 * lock_tick, bench.count()));
}

static Outcome dither_start(Vlogic_bench_top& top, const Corner& corner) {
  Verdict verdict;
  Bench bench(top, corner.params, TCK_800, DITHER_START);
  Loop bare = bench.loop;
  bare.offset = 0;
  double target = -corner.params.ap - corner.params.lsb / 2;
  double offset = std::fmod(target - (bare.fixed(DITHER_CODE) + DITHER_COUNT * corner.params.u_bwd), bench.loop.tck);
  bench.loop.offset = offset < 0 ? offset + bench.loop.tck : offset;
  bench.start();
  bench.run(40);
  bool codes_ok = true;
  for (size_t i = 0; i < bench.codes.size(); i++)
    codes_ok = codes_ok && (bench.codes[i] == DITHER_CODE || bench.codes[i] == DITHER_CODE + 1);
  verdict.expect(bench.states.front() == TRACK, format("state %d out of reset", bench.states.front()));
  verdict.expect(codes_ok, "code left 12 and 13");
  verdict.expect(bench.requests == 0, "ACQREQ");
  verdict.expect(bench.first_lock >= 0 && bench.first_lock <= 5, format("LOCK at tick %d", bench.first_lock));
  verdict.expect(bench.count() == DITHER_COUNT, format("count %d", bench.count()));
  return verdict.close(bench, format("LOCK at tick %d, dither %d/%d", bench.first_lock, DITHER_CODE, DITHER_CODE + 1));
}

// PARAMETER FILES
static Outcome params_refused(const std::string& path, const std::string& reason) {
  Params params;
  std::string error;
  Verdict verdict;
  bool read = read_params(path, params, error);
  verdict.expect(!read, "file accepted");
  verdict.expect(error.find(reason) != std::string::npos, "message '" + error + "'");
  return verdict.finish("refused: " + error);
}

static Outcome params_split_unit(const std::string& path) {
  Params params;
  std::string error;
  Verdict verdict;
  bool read = read_params(path, params, error);
  verdict.expect(read, "refused: " + error);
  verdict.expect(std::fabs(params.u_fwd - 70) < 1e-9 && std::fabs(params.u_bwd - 80) < 1e-9,
                 format("units %.3f and %.3f ps", params.u_fwd, params.u_bwd));
  verdict.expect(std::fabs(params.lsb - 8.1) < 1e-9 && std::fabs(params.fb - 400) < 1e-9,
                 format("lsb %.3f ps, fb %.3f ps", params.lsb, params.fb));
  return verdict.finish(format("t_u_fwd %.1f ps, t_u_bwd %.1f ps, t_lsb %.2f ps", params.u_fwd, params.u_bwd, params.lsb));
}

// CASES
int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: logic_bench ROOT\n");
    return 2;
  }
  std::string root = argv[1];

  std::vector<Corner> corners;
  for (const char* name : {"tt", "ss_hot", "ff_cold"}) {
    Corner corner{name, {}};
    std::string error;
    if (!read_params(root + "/model/params_" + name + ".inc", corner.params, error)) {
      std::printf("logic_bench: %s\n", error.c_str());
      return 2;
    }
    corners.push_back(corner);
  }
  const Corner& tt = corners[0];
  const Corner& ff_cold = corners[2];
  std::string cases_dir = root + "/tests/cases/";

  VerilatedContext context;
  Vlogic_bench_top top{&context};

  struct Case {
    std::string name;
    std::function<Outcome()> run;
  };
  std::vector<Case> cases;

  for (const Corner& corner : corners)
    for (double tck : {TCK_533, TCK_800})
      cases.push_back({"startup_" + corner.name + "_" + frequency_name(tck), [&, tck] { return startup(top, corner, tck); }});
  for (const Corner& corner : corners)
    for (double tck : {TCK_533, TCK_800})
      cases.push_back({"sweep_" + corner.name + "_" + frequency_name(tck), [&, tck] { return sweep(top, corner, tck); }});
  for (const Corner& corner : corners) {
    cases.push_back({"bank_0p8_unit_" + corner.name, [&] { return narrow_bank(top, corner); }});
    cases.push_back({"bank_unit_2_codes_" + corner.name, [&] { return wide_bank(top, corner); }});
    cases.push_back({"residual_plus_1_" + corner.name, [&] { return residual(top, corner, 1); }});
    cases.push_back({"residual_minus_1_" + corner.name, [&] { return residual(top, corner, -1); }});
  }
  cases.push_back({"count_step_up", [&] { return count_step(top, tt, true); }});
  cases.push_back({"count_step_down", [&] { return count_step(top, tt, false); }});
  for (const Corner& corner : corners)
    for (double tck : {TCK_533, TCK_800})
      cases.push_back({"temperature_walk_" + corner.name + "_" + frequency_name(tck),
                       [&, tck] { return temperature_walk(top, corner, tck); }});
  cases.push_back({"first_sar_before_held_edge_ss_hot_800", [&] { return first_sar_step(top, corners[1], TCK_800); }});
  cases.push_back({"calibrate_at_count_31", [&] { return calibrate_at_top(top, tt); }});
  cases.push_back({"calibrate_at_count_0_ratio_13", [&] { return calibrate_at_bottom(top, ff_cold, 13.0); }});
  cases.push_back({"reacquire_near_top", [&] { return reacquire_near_rail(top, tt, true); }});
  cases.push_back({"reacquire_near_bottom", [&] { return reacquire_near_rail(top, tt, false); }});
  for (const Corner& corner : corners)
    cases.push_back({"drift_bottom_rail_" + corner.name, [&] { return drift_to_rail(top, corner, false); }});
  cases.push_back({"drift_top_rail", [&] { return drift_to_rail(top, tt, true); }});
  cases.push_back({"drift_top_rail_ss_hot", [&] { return drift_to_rail(top, corners[1], true); }});
  cases.push_back({"drift_top_rail_ff_cold", [&] { return drift_to_rail(top, ff_cold, true); }});
  cases.push_back({"hunting_guard", [&] { return hunting_guard(top, tt); }});
  cases.push_back({"standby_calibrated", [&] { return standby(top, tt, 0); }});
  cases.push_back({"standby_late_lclk", [&] { return standby(top, tt, 1); }});
  cases.push_back({"standby_uncalibrated", [&] { return standby_uncalibrated(top, tt); }});
  cases.push_back({"clock_stop_restart", [&] { return clock_stop(top, tt, TCK_800); }});
  cases.push_back({"clock_restart_533", [&] { return clock_stop(top, tt, TCK_533); }});
  // A period whose run at k = 1 is 32.2 units, past the line's end.
  Loop tt_bare;
  tt_bare.p = tt.params;
  double tck_long = tt_bare.fixed(16) + 32.2 * tt.params.u_fwd;
  cases.push_back({"frequency_out_of_range", [&, tck_long] { return acquisition_fails(top, tt, tck_long, false); }});
  cases.push_back({"no_launch", [&] { return acquisition_fails(top, tt, TCK_800, true); }});
  cases.push_back({"standby_in_cal_fail", [&] { return standby_in_cal_fail(top, tt); }});
  cases.push_back({"reacquire_standby", [&] { return interrupted_reacquire(top, tt, STANDBY_CLOCK_STOPPED); }});
  cases.push_back({"reacquire_standby_late_lclk", [&] { return interrupted_reacquire(top, tt, STANDBY_LATE_EDGE); }});
  cases.push_back({"reacquire_enable_clear", [&] { return interrupted_reacquire(top, tt, ENABLE_CLEARED); }});
  cases.push_back({"reacquire_standby_on_retry", [&] { return standby_on_retry(top, tt); }});
  cases.push_back({"register_reset_values", [&] { return register_reset(top, tt); }});
  cases.push_back({"register_locked_reads", [&] { return register_locked(top, tt); }});
  cases.push_back({"register_enable", [&] { return register_enable(top, tt); }});
  cases.push_back({"register_force_acquire", [&] { return register_force(top, tt); }});
  cases.push_back({"register_track_enable", [&] { return register_track(top, tt); }});
  cases.push_back({"register_code_override", [&] { return register_override(top, tt); }});
  cases.push_back({"register_loss_clear", [&] { return register_loss_clear(top, tt); }});
  cases.push_back({"register_loss_clear_on_loss", [&] { return loss_clear_on_loss(top, tt); }});
  cases.push_back({"register_override_lock", [&] { return held_track(top, tt, true); }});
  cases.push_back({"register_track_hold_lock", [&] { return held_track(top, tt, false); }});
  cases.push_back({"reset_in_track", [&] { return reset_in_track(top, tt); }});
  cases.push_back({"start_mode_acquire", [&] { return loop_start(top, tt); }});
  cases.push_back({"start_mode_track", [&] { return dither_start(top, tt); }});
  cases.push_back({"params_missing_name", [&] { return params_refused(cases_dir + "params_missing_name.inc", "no t_lsb"); }});
  cases.push_back({"params_garbled", [&] { return params_refused(cases_dir + "params_garbled.inc", "is not a number"); }});
  cases.push_back({"params_missing_file", [&] { return params_refused(cases_dir + "params_absent.inc", "cannot read"); }});
  cases.push_back({"params_half_split", [&] { return params_refused(cases_dir + "params_half_split.inc", "must come together"); }});
  cases.push_back({"params_split_unit", [&] { return params_split_unit(cases_dir + "params_split_unit.inc"); }});

  int failures = 0;
  std::string missed;
  for (const Case& entry : cases) {
    Outcome outcome = entry.run();
    std::printf("%s %s: %s\n", outcome.ok ? "PASS" : "FAIL", entry.name.c_str(), outcome.detail.c_str());
    if (!outcome.ok) {
      failures++;
      missed += " " + entry.name;
    }
  }
  if (failures) std::printf("missed:%s\n", missed.c_str());
  std::printf("cases = %zu\n", cases.size());
  std::printf("failures = %d\n", failures);
  top.final();
  return 0;
}
