#include "cases.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace hutil {

Channel Channel::of(double n) {
    int i = int(std::floor(n + 1e-9));
    return {i, int(std::lround((n - i) * 65536))};
}

double settle_time(const std::vector<RefRecord>& r, double t0, double f_target, double tol,
                   int window) {
    double last_bad = -1;
    bool any = false;
    for (size_t j = window; j < r.size(); ++j) {
        if (r[j - window].t < t0) continue;
        any = true;
        double f = (r[j].phase - r[j - window].phase) / (r[j].t - r[j - window].t);
        if (std::abs(f - f_target) > tol) last_bad = r[j].t;
    }
    if (!any) throw std::runtime_error("no whole frequency window after the start");
    double f_end = (r.back().phase - r[r.size() - 1 - window].phase) /
                   (r.back().t - r[r.size() - 1 - window].t);
    if (std::abs(f_end - f_target) > tol) return -1;
    if (last_bad < 0) return 0;
    // the first REF edge after the last one outside
    for (const auto& x : r)
        if (x.t > last_bad) return x.t - t0;
    return -1;
}

double cycle_charge(const Params& p, bool fast, int trim, double e, double v_in) {
    double t_up = std::max(e, 0.0) + p.t_rst;
    double t_dn = std::max(-e, 0.0) + p.t_rst;
    return p.icp_up(fast, trim).at(v_in) * t_up - p.icp_dn(fast, trim).at(v_in) * t_dn +
           p.cp_off.at(v_in) / p.f_ref + p.q_sw;
}

double vctrl_for(const Params& p, int band, double f_vco, double margin) {
    double lo = margin, hi = p.vdd - margin;
    double f_lo = p.f_vco(band, lo), f_hi = p.f_vco(band, hi);
    if (f_vco < f_lo || f_vco > f_hi) return -1;
    for (int k = 0; k < 60; ++k) {
        double m = 0.5 * (lo + hi);
        (p.f_vco(band, m) < f_vco ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
}

double logic_start(Loop& loop, Channel c) {
    double t_ref = 1 / loop.params().f_ref;
    loop.set_reset(false);
    loop.run(2.5 * t_ref);
    loop.set_reset(true);
    double t_release = loop.time();
    // the logic's REF side leaves reset two REF edges later
    loop.run(2 * t_ref);
    loop.write_reg(N_INT, c.n_int);
    loop.write_reg(FRAC, c.frac);
    return t_release;
}

bool run_to_lock(Loop& loop, double t_max) {
    double t_end = loop.time() + t_max;
    double t_ref = 1 / loop.params().f_ref;
    while (loop.time() < t_end) {
        loop.run(t_ref);
        if (loop.locked()) return true;
    }
    return false;
}

namespace {

const double F_REF_WINDOW = 32;        // REF cycles of the frequency mean
const double TOL = 1e6;                // "within 1 MHz"

void emit(const char* name, double v) {
    if (!std::isfinite(v)) throw std::runtime_error(std::string(name) + " is not finite");
    std::printf("%s = %.6g\n", name, v);
    std::fflush(stdout);
}

void note(const std::string& s) { std::fprintf(stderr, "note: %s\n", s.c_str()); }

// Cold start at one channel; returns the settle time from the reset's release (negative if
// the run ends outside) and leaves the loop running.
double cold_start(Loop& loop, Channel c, double t_run) {
    double t0 = logic_start(loop, c);
    loop.write_reg(CTRL, START);
    loop.run_until(t0 + t_run);
    return settle_time(loop.records(), t0, c.n() * loop.params().f_ref, TOL, F_REF_WINDOW);
}

// Bands at which the loop locks a channel nearest to each window end.
std::pair<int, int> end_bands(const Params& p, double f_vco) {
    int lo_band = -1, hi_band = -1;
    double v_lo = 1e9, v_hi = -1;
    for (int b = 0; b < 32; ++b) {
        double v = vctrl_for(p, b, f_vco);
        if (v < 0) continue;
        if (v < v_lo) v_lo = v, lo_band = b;
        if (v > v_hi) v_hi = v, hi_band = b;
    }
    if (lo_band < 0) throw std::runtime_error("no band reaches the channel inside the window");
    return {lo_band, hi_band};
}

// The time-domain model's response at channel n: a cold start through the logic, lock, then
// 30 ps tones on REF over six base periods (the modulator's noise averages out of each to a
// few tenths of a percent). Returns false where it does not lock within 10 us; pins and vctrl
// as the tones start.
bool event_response(const Params& p, double n, Response& r, Pins& pins, double& vctrl) {
    Channel c = Channel::of(n);
    Loop loop(p, std::make_unique<LogicControl>());
    cold_start(loop, c, 4e-6);
    if (!run_to_lock(loop, 6e-6)) return false;
    loop.run(1e-6);
    pins = loop.pins();
    vctrl = loop.vctrl();
    std::vector<int> tones;
    for (int k = 2; k <= 48; k += 2) tones.push_back(k);
    for (int k : {56, 64, 80}) tones.push_back(k);
    r = measure_response(loop, c.n(), tones, p.f_ref / 1000, 30e-12, 2e-6, 6);
    return true;
}

}  // namespace

std::vector<double> sweep_channels() {
    std::vector<double> n;
    for (int k = 80; k <= 144; ++k) n.push_back(k / 10.0);
    return n;
}

ChannelPoint channel_point(const Params& p, double n, int band, int trim, int die) {
    ChannelPoint x;
    x.n = n;
    x.band = band;
    x.trim = trim;
    x.die = die;
    double f = 2 * n * p.f_ref;
    x.vctrl = vctrl_for(p, band, f, 0);
    if (x.vctrl < 0)
        throw std::runtime_error("band " + std::to_string(band) + " does not reach N = " +
                                 std::to_string(n).substr(0, 5) + " between 0 and vdd");
    // in lock f_vco = 2 N f_ref, so Kvco/(2N) = Kvco/f_vco x f_ref
    x.kvco_f = p.kvco(band, x.vctrl) / f;
    x.icp = 0.5 * (p.icp_up(false, trim).at(x.vctrl) + p.icp_dn(false, trim).at(x.vctrl));
    LinearLoop lin{x.icp, x.kvco_f * p.f_ref, p.r1a + p.r1b, p.c1, p.c2, p.r3, p.c3};
    x.bandwidth = lin.bandwidth();
    x.peaking_db = lin.peaking_db();
    return x;
}

bool logic_pick(const Params& p, double n, int& band, int& trim, double& vctrl) {
    Loop loop(p, std::make_unique<LogicControl>());
    logic_start(loop, Channel::of(n));
    loop.write_reg(CTRL, START);
    if (!run_to_lock(loop, 10e-6)) return false;
    loop.run(0.5e-6);
    band = loop.band();
    trim = loop.pins().trim;
    // VCTRL's mean over the last 32 REF cycles (the modulator moves it each cycle)
    const auto& r = loop.records();
    double sum = 0;
    for (size_t k = r.size() - 32; k < r.size(); ++k) sum += r[k].vctrl;
    vctrl = sum / 32;
    return true;
}

size_t worst_bandwidth(const std::vector<ChannelPoint>& points, double centre) {
    if (points.empty()) throw std::runtime_error("no channel to rank");
    size_t w = 0;
    for (size_t k = 1; k < points.size(); ++k)
        if (std::abs(std::log(points[k].bandwidth / centre)) >
            std::abs(std::log(points[w].bandwidth / centre)))
            w = k;
    return w;
}

size_t worst_peaking(const std::vector<ChannelPoint>& points) {
    if (points.empty()) throw std::runtime_error("no channel to rank");
    size_t w = 0;
    for (size_t k = 1; k < points.size(); ++k)
        if (points[k].peaking_db > points[w].peaking_db) w = k;
    return w;
}

double drift_blend(const Params& p, int a, int b, double w, int band, double v) {
    w = std::clamp(w, 0.0, 1.0);
    return std::max(0.0, (1 - w) * p.vco_at.at(a)[band].at(v) + w * p.vco_at.at(b)[band].at(v));
}

Drift drift_case(const Params& p, int from, int step, int to, double n_from, double n_to) {
    const double t_ref = 1 / p.f_ref;
    Drift d;
    Loop loop(p, std::make_unique<LogicControl>());
    double t_move = 1e99;
    // where the move stands at t: condition a, b and the weight between them
    auto stage = [&](double t, int& a, int& b) {
        double x = t - t_move;
        a = from, b = step;
        if (x <= Drift::t_supply) return x / Drift::t_supply;
        x -= Drift::t_supply + Drift::t_wait;
        a = step, b = to;
        return x / Drift::t_temperature;
    };
    loop.vco_curve = [&](int band, double v, double t) {
        int a, b;
        double w = stage(t, a, b);
        return drift_blend(p, a, b, w, band, v);
    };
    auto vdd_at = [&](double t) {
        int a, b;
        double w = std::clamp(stage(t, a, b), 0.0, 1.0);
        return (1 - w) * p.vco_at_vdd[a] + w * p.vco_at_vdd[b];
    };

    // calibrated and locked at `from`
    Channel a = Channel::of(n_from), b = Channel::of(n_to);
    logic_start(loop, a);
    int entry = 0;
    for (Channel c : {a, b}) {
        loop.write_reg(TABLE_IDX, entry);
        loop.write_reg(TABLE_DATA, 0x8000 | c.n_int);
        loop.write_reg(TABLE_IDX, entry | 0x10);
        loop.write_reg(TABLE_DATA, c.frac);
        ++entry;
    }
    loop.write_reg(CTRL, START | TABLE_CAL | RERUN);
    loop.write_reg(CTRL, RERUN);
    if (!run_to_lock(loop, 12e-6) || (loop.read_reg(STATUS) & 4)) {
        d.hop = -1;
        d.vctrl_min = d.vctrl_max = loop.vctrl();
        return d;
    }
    loop.run(0.5e-6);

    // the move, held or not
    t_move = loop.time();
    const double t_end = t_move + Drift::t_supply + Drift::t_wait + Drift::t_temperature +
                         Drift::t_after;
    int u0 = loop.divider_unlocks();
    d.held = true;
    d.vctrl_min = d.vctrl_max = loop.vctrl();
    while (loop.time() < t_end) {
        loop.run(t_ref);
        double v = loop.vctrl();
        d.vctrl_min = std::min(d.vctrl_min, v);
        d.vctrl_max = std::max(d.vctrl_max, v);
        if (!loop.locked() || v < 0.15 || v > vdd_at(loop.time()) - 0.15) d.held = false;
    }
    d.divider_unlocks = loop.divider_unlocks() - u0;
    if (d.divider_unlocks) d.held = false;

    // the hop, with the table's band shifted by any drift a search has seen
    loop.write_reg(N_INT, b.n_int);
    loop.write_reg(FRAC, b.frac);
    loop.write_reg(CTRL, HOP | RERUN);
    double t0 = loop.time() - t_ref;
    loop.run_until(t0 + 3e-6);
    d.hop = settle_time(loop.records(), t0, b.n() * p.f_ref, TOL, F_REF_WINDOW);
    return d;
}

int figures(const Params& p) {
    const double t_ref = 1 / p.f_ref;
    int failures = 0;

    // bandwidth and peaking at every channel (R32): the linear loop on the band and trim code
    // the logic picks, at the VCTRL of lock, on every pump die; the time-domain model at the
    // worst channels, whose figures then stand for their linear ones
    std::vector<Params> pumps{p};
    for (size_t k = 0; k < p.pump_dies.size(); ++k) pumps.push_back(p.on_die(k));
    if (p.pump_dies.empty())
        note("bandwidth and peaking on the nominal pump alone: the parameters hold no calibrated pump die");
    std::vector<std::vector<ChannelPoint>> sweep;   // [channel][pump]
    for (double n : sweep_channels()) {
        int band, trim;
        double v_loop;
        if (!logic_pick(p, n, band, trim, v_loop)) {
            note("N = " + std::to_string(n).substr(0, 5) + ": no lock in 10 us, no bandwidth");
            ++failures;
            continue;
        }
        std::vector<ChannelPoint> at;
        for (size_t k = 0; k < pumps.size(); ++k)
            at.push_back(channel_point(pumps[k], n, band, trim, k ? p.pump_dies[k - 1].seed : 0));
        char line[200];
        std::snprintf(line, sizeof line,
                      "channel %.1f: band %d, trim %d, VCTRL %.0f mV (loop %.0f mV), Kvco/f %.3f /V, "
                      "Icp %.1f uA: %.2f MHz, %.2f dB (linear, nominal pump)",
                      n, band, trim, at[0].vctrl * 1e3, v_loop * 1e3, at[0].kvco_f,
                      at[0].icp * 1e6, at[0].bandwidth / 1e6, at[0].peaking_db);
        note(line);
        sweep.push_back(at);
    }
    if (!sweep.empty()) {
        std::vector<ChannelPoint> all;
        for (const auto& at : sweep) all.insert(all.end(), at.begin(), at.end());
        size_t wb = worst_bandwidth(all, BANDWIDTH_CENTRE), wp = worst_peaking(all);
        // the time domain at the lowest and the highest bandwidth (one of them the worst) and
        // at the highest peaking
        size_t lo = 0, hi = 0;
        for (size_t k = 1; k < all.size(); ++k) {
            if (all[k].bandwidth < all[lo].bandwidth) lo = k;
            if (all[k].bandwidth > all[hi].bandwidth) hi = k;
        }
        std::vector<size_t> runs{lo};
        for (size_t w : {hi, wp})
            if (std::find(runs.begin(), runs.end(), w) == runs.end()) runs.push_back(w);
        const size_t per = pumps.size();
        for (size_t w : runs) {
            ChannelPoint& x = sweep[w / per][w % per];
            Response r;
            Pins pins;
            double v;
            if (!event_response(pumps[w % per], x.n, r, pins, v)) {
                note("N = " + std::to_string(x.n).substr(0, 5) + ": no lock in the time-domain run");
                ++failures;
                continue;
            }
            emit("bandwidth_linear_mhz", x.bandwidth / 1e6);
            emit("peaking_linear_db", x.peaking_db);
            emit("channel_band", pins.band);
            emit("channel_trim", pins.trim);
            emit("channel_vctrl_mv", v * 1e3);
            emit("channel_kvco_per_v", x.kvco_f);
            emit("channel_icp_ua", x.icp * 1e6);
            x.bandwidth = r.bandwidth();
            x.peaking_db = r.peaking_db();
            char line[160];
            std::snprintf(line, sizeof line, "channel %.1f (pump %d): time domain %.2f MHz, %.2f dB",
                          x.n, x.die, x.bandwidth / 1e6, x.peaking_db);
            note(line);
        }
        // each channel's worst over the pumps, once
        for (const auto& at : sweep) {
            const ChannelPoint& b = at[worst_bandwidth(at, BANDWIDTH_CENTRE)];
            emit("bandwidth_mhz", b.bandwidth / 1e6);
            emit("peaking_db", at[worst_peaking(at)].peaking_db);
        }
        emit("bandwidth_worst_n", all[wb].n);
        emit("peaking_worst_n", all[wp].n);
        emit("bandwidth_worst_die", all[wb].die);
        emit("peaking_worst_die", all[wp].die);
    }

    // cold start at 3.6 GHz
    {
        Loop loop(p, std::make_unique<LogicControl>());
        const double t_run = 8e-6;
        double ts = cold_start(loop, Channel::of(14.4), t_run);
        if (ts < 0) {
            note("cold start: not within 1 MHz of 3.6 GHz at the end of 8 us; 8 us is printed");
            ts = t_run;
        }
        emit("cold_start_us", ts * 1e6);
        if (loop.sequence_errors()) note("cold start: the PFD left reset before the pump settled");
        emit("sequence_errors", loop.sequence_errors());
    }

    // hops with the stored band, up and down at each end of the range, each from a start
    // locked near either window end (the start channel's band forced by BAND_OVR): the table
    // holds both channels of an end, calibrated by one START with TABLE_CAL
    struct End { double a, b; };
    int unlocks = 0, hop_sequence_errors = 0;
    for (End e : {End{14.4, 12.96}, End{8.0, 8.8}}) {
        Loop loop(p, std::make_unique<LogicControl>());
        logic_start(loop, Channel::of(e.a));
        int entry = 0;
        for (double n : {e.a, e.b}) {
            Channel c = Channel::of(n);
            loop.write_reg(TABLE_IDX, entry);
            loop.write_reg(TABLE_DATA, 0x8000 | c.n_int);
            loop.write_reg(TABLE_IDX, entry | 0x10);
            loop.write_reg(TABLE_DATA, c.frac);
            ++entry;
        }
        loop.write_reg(CTRL, START | TABLE_CAL);
        loop.write_reg(CTRL, 0);
        bool calibrated = run_to_lock(loop, 12e-6) && !(loop.read_reg(STATUS) & 4);
        for (auto [from, to] : {std::pair{e.a, e.b}, std::pair{e.b, e.a}}) {
            for (int end = 0; end < 2; ++end) {
                Channel a = Channel::of(from), b = Channel::of(to);
                char what[160];
                std::snprintf(what, sizeof what, "hop %.2f -> %.2f", a.n(), b.n());
                if (!calibrated) {
                    note(std::string(what) + ": the table's calibration failed; 3 us is printed");
                    emit("hop_settle_us", 3);
                    continue;
                }
                auto bands = end_bands(p, 2 * a.n() * p.f_ref);
                int band = end ? bands.second : bands.first;
                loop.write_reg(BAND_OVR, 0x8000 | band);
                loop.write_reg(N_INT, a.n_int);
                loop.write_reg(FRAC, a.frac);
                loop.write_reg(CTRL, START);
                if (!run_to_lock(loop, 6e-6)) {
                    note(std::string(what) + ": no lock at its start; 3 us is printed");
                    emit("hop_settle_us", 3);
                    continue;
                }
                loop.run(0.5e-6);
                double v_start = loop.vctrl();
                loop.write_reg(BAND_OVR, 0);
                loop.write_reg(N_INT, b.n_int);
                loop.write_reg(FRAC, b.frac);
                int u0 = loop.divider_unlocks();
                loop.write_reg(CTRL, HOP);
                double t0 = loop.time() - t_ref;
                loop.run_until(t0 + 3e-6);
                unlocks += loop.divider_unlocks() - u0;
                double ts = settle_time(loop.records(), t0, b.n() * p.f_ref, TOL, F_REF_WINDOW);
                char from_where[80];
                std::snprintf(from_where, sizeof from_where, " from band %d, VCTRL %.0f mV",
                              band, v_start * 1e3);
                if (ts < 0) {
                    note(std::string(what) + from_where + ": not within 1 MHz after 3 us; 3 us is printed");
                    ts = 3e-6;
                } else {
                    note(std::string(what) + from_where);
                }
                emit("hop_settle_us", ts * 1e6);
            }
        }
        hop_sequence_errors += loop.sequence_errors();
    }
    emit("hop_divider_unlocks", unlocks);
    if (hop_sequence_errors) note("hops: the PFD left reset before the pump settled");
    emit("hop_sequence_errors", hop_sequence_errors);

    // drift: 0.735 V, -40 C to 0.665 V, 125 C and back, each from calibration at its start
    if (!p.vco_at.empty()) {
        const auto& v = p.vco_at_vdd;
        const auto& t = p.vco_at_temp;
        if (v.size() != 4 || !(v[0] > v[1] && t[0] < t[1] && v[2] == v[1] && t[2] == t[0] &&
                               v[3] == v[0] && t[3] == t[1]))
            throw std::runtime_error("vco_at: conditions are not cold-high, hot-low, cold-low, hot-high");
        for (auto [from, step, to] : {std::tuple{0, 2, 1}, std::tuple{1, 3, 0}}) {
            Drift d = drift_case(p, from, step, to, 14.4, 12.96);
            char what[200];
            std::snprintf(what, sizeof what,
                          "drift %.3f V %.0f C -> %.3f V %.0f C: lock %s, VCTRL %.3f..%.3f V, "
                          "divider unlocks %d, hop 14.40 -> 12.96 %s",
                          v[from], t[from], v[to], t[to], d.held ? "held" : "lost", d.vctrl_min,
                          d.vctrl_max, d.divider_unlocks,
                          d.hop < 0 ? "not within 1 MHz after 3 us; 3 us is printed" : "settled");
            note(what);
            emit("drift_lock_held", d.held);
            emit("drift_vctrl_min_v", d.vctrl_min);
            emit("drift_vctrl_max_v", d.vctrl_max);
            emit("drift_hop_us", d.hop < 0 ? 3 : d.hop * 1e6);
        }
    }
    return failures ? 1 : 0;
}

// ---------------------------------------------------------------- the loop bench's runs
namespace {

std::map<std::string, double> read_case(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::map<std::string, double> m;
    std::string key;
    double v;
    while (in >> key >> v) m[key] = v;
    if (!in.eof()) throw std::runtime_error(path + ": garbled line");
    return m;
}

double need(const std::map<std::string, double>& m, const char* key) {
    auto it = m.find(key);
    if (it == m.end()) throw std::runtime_error(std::string("case entry ") + key + " is missing");
    return it->second;
}

}  // namespace

// A run from a preset with the pins held (the loop bench's run settle): band, trim, vpre,
// phi0 (OUT2's phase at the start, cycles), n_int, frac, t_mmd (MMD reset release), t_pfd
// (PFD reset release), t_ref (a REF edge), t_stop. Writes "ref T VCTRL", "fb T", "out2 T".
int settle(const Params& p, const std::string& case_file, const std::string& out_file) {
    auto m = read_case(case_file);
    auto pins = std::make_unique<PinControl>(int(need(m, "n_int")), int(need(m, "frac")));
    PinControl& ctl = *pins;
    ctl.set.en = true;
    ctl.set.hold = ctl.set.pre = ctl.set.fast = false;
    ctl.set.band = int(need(m, "band"));
    ctl.set.trim = int(need(m, "trim"));
    ctl.set.cal = p.cp_cal_nominal;     // the pump at the code its curves were measured at
    ctl.set.pfd_rst_n = ctl.set.mmd_rst_n = false;
    Loop loop(p, std::move(pins));
    loop.max_step = 10e-12;
    double t_ref0 = need(m, "t_ref");
    double t_ref = 1 / p.f_ref;
    double lead = std::ceil(t_ref0 / t_ref) * t_ref;   // REF's phase: edges at t_ref0 + k T
    loop.ref_shift = [&](double) { return t_ref0 - lead; };
    loop.preset(need(m, "vpre"), need(m, "phi0"));
    std::FILE* out = std::fopen(out_file.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + out_file);
    loop.on_ref = [&](const RefRecord& r) { std::fprintf(out, "ref %.15e %.9e\n", r.t, r.vctrl); };
    loop.on_fb = [&](double t) { std::fprintf(out, "fb %.15e\n", t); };
    loop.on_out2 = [&](double t) { std::fprintf(out, "out2 %.15e\n", t); };
    double t_mmd = need(m, "t_mmd"), t_pfd = need(m, "t_pfd");
    // the oscillator runs from the start, so OUT2 has edges before the MMD's release
    loop.update();
    loop.run_until(std::min(t_mmd, t_pfd));
    for (int k = 0; k < 2; ++k) {
        if (loop.time() >= t_mmd - 1e-15 && !ctl.set.mmd_rst_n) ctl.set.mmd_rst_n = true;
        if (loop.time() >= t_pfd - 1e-15 && !ctl.set.pfd_rst_n) ctl.set.pfd_rst_n = true;
        loop.update();
        loop.run_until(std::max(t_mmd, t_pfd));
    }
    loop.run_until(need(m, "t_stop"));
    std::fclose(out);
    return 0;
}

// The pump's charge per REF cycle (equations of the model) from lines "t_ref t_fb v_in trim".
int charges(const Params& p, const std::string& edge_file, const std::string& out_file) {
    std::ifstream in(edge_file);
    if (!in) throw std::runtime_error("cannot read " + edge_file);
    std::FILE* out = std::fopen(out_file.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + out_file);
    double tr, tf, v;
    int trim, lines = 0;
    while (in >> tr >> tf >> v >> trim) {
        if (trim < 0 || trim > 7) throw std::runtime_error(edge_file + ": trim code out of range");
        std::fprintf(out, "%.9e\n", cycle_charge(p, false, trim, tf - tr, v));
        ++lines;
    }
    std::fclose(out);
    if (!in.eof() || !lines) throw std::runtime_error(edge_file + ": garbled or empty");
    return 0;
}

}  // namespace hutil
