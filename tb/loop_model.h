#pragma once

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

// FITTED PARAMETERS
// Delays in ps, read from the same .param lines that the ngspice model includes.
struct Params {
  double buf = 0, entry = 0, u_fwd = 0, u_bwd = 0, sum = 0, mux = 0;
  double f0 = 0, lsb = 0, fb = 0, ap = 0;
};

// Reads "123p", "1.2n", "0" or "4e-12" as ps. Returns false on anything else, braces included.
inline bool spice_number_ps(const std::string& text, double& value) {
  const char* start = text.c_str();
  char* end = nullptr;
  double number = std::strtod(start, &end);
  if (end == start) return false;
  std::string suffix(end);
  for (char& c : suffix) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  double scale;
  if (suffix.empty())        scale = 1e12;
  else if (suffix == "f")    scale = 1e-3;
  else if (suffix == "p")    scale = 1.0;
  else if (suffix == "n")    scale = 1e3;
  else if (suffix == "u")    scale = 1e6;
  else if (suffix == "m")    scale = 1e9;
  else return false;
  value = number * scale;
  return std::isfinite(value);
}

inline bool read_params(const std::string& path, Params& params, std::string& error) {
  std::ifstream file(path);
  if (!file) {
    error = "cannot read " + path;
    return false;
  }

  // .PARAM LINES
  std::map<std::string, std::string> values;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    number++;
    size_t comment = line.find('$');
    if (comment != std::string::npos) line.erase(comment);
    std::istringstream words(line);
    std::string keyword;
    if (!(words >> keyword)) continue;
    for (char& c : keyword) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (keyword != ".param") continue;
    std::string rest;
    std::getline(words, rest);
    size_t equals = rest.find('=');
    if (equals == std::string::npos) {
      error = path + ":" + std::to_string(number) + ": no '=' in .param line";
      return false;
    }
    std::istringstream name_words(rest.substr(0, equals));
    std::istringstream value_words(rest.substr(equals + 1));
    std::string name, value, extra;
    name_words >> name;
    value_words >> value;
    bool expression = !value.empty() && value[0] == '{';
    if (expression) {
      std::string tail;
      std::getline(value_words, tail);
      value += tail;
    }
    if (name.empty() || value.empty() || (name_words >> extra) || (!expression && (value_words >> extra))) {
      error = path + ":" + std::to_string(number) + ": unreadable .param line";
      return false;
    }
    if (values.count(name)) {
      error = path + ":" + std::to_string(number) + ": " + name + " given twice";
      return false;
    }
    values[name] = value;
  }

  // NEEDED NAMES
  auto take = [&](const std::string& name, double& target) {
    auto found = values.find(name);
    if (found == values.end()) {
      error = path + ": no " + name;
      return false;
    }
    if (!spice_number_ps(found->second, target)) {
      error = path + ": " + name + " = " + found->second + " is not a number";
      return false;
    }
    return true;
  };

  bool split_unit = values.count("t_u_fwd") && values.count("t_u_bwd");
  if (!split_unit && (values.count("t_u_fwd") || values.count("t_u_bwd"))) {
    error = path + ": t_u_fwd and t_u_bwd must come together";
    return false;
  }
  if (split_unit) {
    if (!take("t_u_fwd", params.u_fwd) || !take("t_u_bwd", params.u_bwd)) return false;
  } else {
    if (!take("t_u", params.u_fwd)) return false;
    params.u_bwd = params.u_fwd;
  }
  if (!take("t_buf", params.buf) || !take("t_entry", params.entry) || !take("t_sum", params.sum) ||
      !take("t_mux", params.mux) || !take("t_f0", params.f0) || !take("t_lsb", params.lsb) ||
      !take("t_fb", params.fb) || !take("t_ap", params.ap))
    return false;
  if (params.u_fwd <= 0 || params.u_bwd <= 0 || params.lsb <= 0) {
    error = path + ": unit and LSB delays must be positive";
    return false;
  }
  return true;
}

// LOOP
// The error is the replica edge against the CK edge it aims at, positive when FB is late.
struct Loop {
  Params p;
  double tck = 1250;
  double offset = 0;           // added to T_fixed, for sweeps and drift
  double drift = 0;            // ps added to offset every LCLK tick
  double acquire_error = 0;    // units added to the forward run before rounding
  double centring = 0;         // ps added to the held delay and not to the forward run
  int stuck_count = -1;        // a window that always reads this count
  bool no_launch = false;
  int missed_launches = 0;     // the next requests that fire no launch
  int line_count = 0;

  // Hold path from REF to FB. The MUX carries only the forward run's edge, and t_fb holds RX_R.
  double fixed(int code) const {
    return p.buf + p.entry + p.sum + p.f0 + code * p.lsb + p.fb + offset;
  }

  double error(int count, int code) const {
    double delay = fixed(code) + count * p.u_bwd + centring;
    return delay - tck * std::floor(delay / tck + 0.5);
  }

  bool early(int count, int code) const { return error(count, code) + p.ap < 0; }

  // Multiple of tCK that the held line spans.
  int k(int count, int code) const {
    return static_cast<int>(std::lround((fixed(code) + count * p.u_bwd + centring) / tck));
  }

  // ACQUISITION AND READ TICK
  // Times are taken from the ICLK rise R_c that closes the window. The MUX passes the rises R_c - 2
  // to R_c, the held line sends its first edge from R_c + 1, and the tick that reads the capture
  // follows R_c + 3 by the ICLK to LCLK delay. The first SAR decision comes a tick after the read.
  double lclk_delay() const { return 4 * p.buf; }

  double read_tick() const { return 3 * tck + lclk_delay(); }

  double next_tick() const { return read_tick() + 8 * tck; }

  // Latest REF rise before the given time, where the detector last sampled FB.
  double last_ref(double time) const { return std::ceil((time + p.buf) / tck - 1) * tck - p.buf; }

  // REF rise whose decision a tick reads. The retiming flop takes each decision at the next ICLK
  // rise, and a tick follows its own ICLK rise by lclk_delay, so it reads the rise before its last.
  double decided_ref(double tick) const { return last_ref(tick) - tck; }

  // MUX rise whose FB edge launches, in cycles before R_c (1 for R_w, 2 for R_w - 1). Only those two
  // rises can land in the window, so a loop longer than 2 tCK + t_u_fwd/2 launches nothing (0).
  int launch_cycles(int code) const {
    int cycles = static_cast<int>(std::floor((fixed(code) - p.u_fwd / 2) / tck)) + 1;
    return (cycles == 1 || cycles == 2) ? cycles : 0;
  }

  // The first held edge is decided at the REF rise k cycles after it leaves. From k = 2 that
  // decision reaches EARLY after the read tick, which then sees the MUX edges' last decision.
  bool first_edge_after(double tick, int count, int code) const {
    return (1 + k(count, code)) * tck - p.buf > decided_ref(tick);
  }

  // EARLY at the read tick. FB is the OR of the MUX pulses and the held pulses, each tCK/2 wide, and
  // the detector calls FB early when it is high at the REF rise.
  bool early_at_read(int count, int code) const {
    double mux = fixed(code) - p.buf - p.entry - p.sum + p.mux;
    double held = fixed(code) - p.buf + count * p.u_bwd + centring;
    double ref = decided_ref(read_tick());
    auto high = [&](double rise) { return rise + p.ap <= ref && ref < rise + p.ap + tck / 2; };
    for (int edge = -2; edge <= 0; edge++)
      if (high(edge * tck + mux)) return true;
    for (int edge = 1; edge * tck + held + p.ap <= ref; edge++)
      if (high(edge * tck + held)) return true;
    return false;
  }

  // Forward run of the acquisition window, 0 to tCK. The launch waits t_launch after FBB, which
  // already holds half a forward unit, so the count is the run's whole units.
  double run(int code) const {
    double value = std::fmod(-fixed(code) + p.u_fwd / 2, tck);
    return value < 0 ? value + tck : value;
  }

  // Count the capture reads, 32 for a run past the line and -1 for no launch.
  int window(int code) const {
    if (stuck_count >= 0) return stuck_count;
    if (launch_cycles(code) == 0) return -1;
    long count = std::lround(std::floor(run(code) / p.u_fwd + acquire_error));
    if (count < 0) count = 0;
    return count > 32 ? 32 : static_cast<int>(count);
  }

  // Same phase one tCK shorter while the window cannot reach the loop at code 16, so the capture
  // reads the same count on a lower k.
  double within_reach(double value) const {
    Loop trial = *this;
    trial.offset = value;
    while (trial.launch_cycles(16) == 0 && trial.fixed(16) > tck) trial.offset -= tck;
    return trial.offset;
  }

  // Offset that leaves the held line at code 16 with the given error at this count.
  double offset_for_hold(int count, double error_ps) const {
    Loop bare = *this;
    bare.offset = 0;
    double value = std::fmod(error_ps - bare.fixed(16) - count * p.u_bwd - centring, tck);
    return within_reach(value < 0 ? value + tck : value);
  }

  // Offset that sets the forward run at code 16 to the given units plus the half unit of t_launch,
  // so the capture reads them rounded.
  double offset_for_run(double units) const {
    Loop bare = *this;
    bare.offset = 0;
    double value = std::fmod(-units * p.u_fwd - bare.fixed(16), tck);
    return within_reach(value < 0 ? value + tck : value);
  }
};
