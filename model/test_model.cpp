// Unit tests of the loop model: known answers on a loop of ideal parts.
#include "cases.h"
#include "hutil_model.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>

using namespace hutil;

static int passed = 0, failed = 0;

static void check(bool ok, const std::string& what) {
    std::printf("%s %s\n", ok ? "pass" : "FAIL", what.c_str());
    (ok ? passed : failed)++;
}

static bool near(double a, double b, double tol) { return std::abs(a - b) <= tol; }

static Curve flat(double y) { return {{0.0, 1.0}, {y, y}}; }

// Ideal parts: Icp both ways at every code and gear, no leakage, no switching charge; a VCO of
// f_vco = 2 N f_ref x (1 + kvco_f x (v - 0.35)) on every band (band b slower by 5 % a code
// step when spread is set); a divider that never unlocks; an MMD with sync 2 and reset to 8.
static Params ideal(double icp, double r1, double c1, double c2, double r3, double c3,
                    double kvco_per_2n, double n, bool bands = false) {
    Params p;
    for (int g = 0; g < 2; ++g)
        for (int c = 0; c < 8; ++c) {
            double i = icp * (g ? 4 : 1) * (bands ? (5 + c) / 9.0 : 1.0);
            p.cp_up[g][c] = flat(i);
            p.cp_dn[g][c] = flat(i);
        }
    p.cp_off = flat(0);
    p.t_rst = 30e-12;
    p.q_sw = 0;
    p.has_hold = true;
    p.vmid_after_en = {{0, 20e-9, 1}, {0, 0.35, 0.35}};
    p.hold_offset = 0;
    p.hold_r = 150;
    p.hold_i = 0.5e-3;
    p.r1a = p.r1b = r1 / 2;
    p.c1 = c1;
    p.c2 = c2;
    p.r3 = r3;
    p.c3 = c3;
    p.r_fast = 100;
    p.r_pre1 = 200;
    p.r_pre3 = 300;
    double f0 = 2 * n * p.f_ref, kv = 2 * n * kvco_per_2n;
    for (int b = 0; b < 32; ++b) {
        double scale = bands ? 1.6 / (1 + 0.05 * b) : 1.0;   // band b's speed
        p.vco[b] = {{0.0, 0.7}, {scale * (f0 - 0.35 * kv), scale * (f0 + 0.35 * kv)}};
    }
    p.ilfd_bands.assign(1, 0);
    p.ilfd_ratio = {flat(1.0)};
    p.ilfd_lock_low = -0.5;
    p.ilfd_lock_high = 0.5;
    p.mmd_delay = 50e-12;
    p.mmd_sync = 2;
    p.mmd_sample = 3;
    p.mmd_reset_loads_pins = false;
    return p;
}

// A loop on pins, preset at the control voltage of lock, both resets released.
static Loop locked_loop(const Params& p, int n_int, int frac) {
    auto pins = std::make_unique<PinControl>(n_int, frac);
    pins->set.en = true;
    pins->set.hold = false;
    pins->set.band = 0;
    pins->set.trim = 4;
    pins->set.pfd_rst_n = true;
    pins->set.mmd_rst_n = true;
    Loop loop(p, std::move(pins));
    loop.preset(0.35);
    return loop;
}

static void linear_loop_on_the_review_values() {
    // the first filter and the present one, at their known bandwidth and peaking
    LinearLoop old{100e-6, 56e6, 6.8e3, 16e-12, 1.1e-12, 5e3, 0.5e-12};
    LinearLoop fix{80e-6, 100e6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12};
    check(near(old.bandwidth(), 9.2e6, 0.1e6), "linear loop, old filter: 9.2 MHz");
    check(near(old.peaking_db(), 2.1, 0.1), "linear loop, old filter: 2.1 dB");
    check(near(fix.bandwidth(), 5.8e6, 0.1e6), "linear loop, new filter: 5.8 MHz");
    check(near(fix.peaking_db(), 1.0, 0.1), "linear loop, new filter: 1.0 dB");
    // half the loop gain: lower bandwidth
    LinearLoop half = fix;
    half.icp /= 2;
    check(half.bandwidth() < 0.7 * fix.bandwidth(), "linear loop: half Icp, lower bandwidth");
}

static void event_model_against_the_linear_loop() {
    struct Case { const char* name; double icp, k, r1, c1, c2, r3, c3; };
    const Case cases[] = {{"old", 100e-6, 56e6, 6.8e3, 16e-12, 1.1e-12, 5e3, 0.5e-12},
                          {"new", 80e-6, 100e6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12}};
    for (const Case& c : cases) {
        Params p = ideal(c.icp, c.r1, c.c1, c.c2, c.r3, c.c3, c.k, 14);
        Loop loop = locked_loop(p, 14, 0);
        loop.run(2e-6);
        std::vector<int> tones;
        for (int k = 2; k <= 48; k += 2) tones.push_back(k);
        for (int k : {56, 64, 80}) tones.push_back(k);
        Response r = measure_response(loop, 14, tones, p.f_ref / 1000, 10e-12, 2e-6, 2);
        LinearLoop lin{c.icp, c.k, c.r1, c.c1, c.c2, c.r3, c.c3};
        std::printf("  %s: model %.2f MHz %.2f dB, linear %.2f MHz %.2f dB\n", c.name,
                    r.bandwidth() / 1e6, r.peaking_db(), lin.bandwidth() / 1e6, lin.peaking_db());
        check(near(r.bandwidth() / lin.bandwidth(), 1.0, 0.03),
              std::string("event model, ") + c.name + " filter: bandwidth within 3 % of linear");
        check(near(r.peaking_db(), lin.peaking_db(), 0.2),
              std::string("event model, ") + c.name + " filter: peaking within 0.2 dB of linear");
    }
}

static void charge_per_cycle() {
    Params p = ideal(80e-6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12, 100e6, 14);
    check(near(cycle_charge(p, false, 4, 100e-12, 0.35), 8e-15, 1e-18), "charge: FB 100 ps late, 8 fC");
    check(near(cycle_charge(p, false, 4, -50e-12, 0.35), -4e-15, 1e-18), "charge: FB 50 ps early, -4 fC");
    check(near(cycle_charge(p, true, 4, 100e-12, 0.35), 32e-15, 1e-18), "charge: fast gear, four times");
    p.cp_up[0][4] = flat(90e-6);
    p.cp_dn[0][4] = flat(70e-6);
    check(near(cycle_charge(p, false, 4, 0, 0.35), 0.6e-15, 1e-19), "charge: UP 90, DN 70 uA, 30 ps reset");

    // the event model's pump gives the same charge in an open loop: one REF cycle with FB
    // 100 ps late (the VCO set so that FB comes there)
    Params q = ideal(80e-6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12, 0, 14);
    Loop loop = locked_loop(q, 14, 0);
    std::vector<double> fb;
    loop.on_fb = [&](double t) { fb.push_back(t); };
    std::vector<RefRecord> refs;
    loop.on_ref = [&](const RefRecord& r) { refs.push_back(r); };
    loop.run(200e-9);
    // with Kvco = 0 the loop is open: FB keeps its phase against REF
    double lag = std::remainder(fb.back() - refs.back().t, 4e-9);
    double q_cycle = refs.back().charge;
    check(near(q_cycle, 80e-6 * lag, 0.02e-15),
          "event model: charge per cycle is Icp x the FB lag (" + std::to_string(lag * 1e12) + " ps)");
}

static void mmd_counts() {
    // VCO at 5 GHz (OUT2 2.5 GHz) whatever VCTRL, PFD held: FB intervals in OUT2 periods
    Params p = ideal(80e-6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12, 0, 10);
    auto pins = std::make_unique<PinControl>(10, 16384);   // N = 10.25
    PinControl& ctl = *pins;
    ctl.set.en = true;
    ctl.set.hold = false;
    Loop loop(p, std::move(pins));
    loop.preset(0.35);
    std::vector<double> fb;
    loop.on_fb = [&](double t) { fb.push_back(t); };
    loop.run(1.23e-9);
    ctl.set.mmd_rst_n = true;
    loop.update();
    double phi_release = loop.out2_phase();
    loop.run(18e-6);
    const double t2 = 1 / 2.5e9;
    // first FB: sync (2) + 8 OUT2 edges after the release, plus the delay
    double first_edge = (std::floor(phi_release) + 10) * t2;
    check(near(fb.at(0), first_edge + 50e-12, 1e-13), "MMD: first FB on the 10th OUT2 edge after the release");
    check(near(fb.at(1) - fb.at(0), 8 * t2, 1e-13), "MMD: second cycle of 8");
    int cycles = 0;
    double sum = 0;
    bool in_range = true;
    for (size_t k = 2; k + 1 < fb.size(); ++k) {
        double m = (fb[k + 1] - fb[k]) / t2;
        in_range &= m > 8.5 && m < 12.5;
        if (k >= 8 && cycles < 4096) sum += m, ++cycles;
    }
    check(in_range, "MMD: moduli 9..12 at N = 10.25");
    check(cycles == 4096 && near(sum / cycles, 10.25, 1e-6), "MMD: mean modulus 10.25 over 4096 cycles");
}

static void cold_start_around_the_logic() {
    // 32 bands 5 % apart, Kvco/f 0.4 /V, trim 0.56..1.33: the logic searches, closes and locks
    Params p = ideal(80e-6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12, 100e6, 14.4, true);
    for (int b = 0; b < 32; ++b) {
        double f_mid = 1.6 * 7.2e9 / (1 + 0.05 * b);
        p.vco[b] = {{0.0, 0.7}, {f_mid * (1 - 0.35 * 0.4), f_mid * (1 + 0.35 * 0.4)}};
    }
    Loop loop(p, std::make_unique<LogicControl>());
    logic_start(loop, Channel::of(14.4));
    double t0 = loop.time();
    loop.write_reg(CTRL, START);
    bool lk = run_to_lock(loop, 8e-6);
    loop.run(0.5e-6);
    double f = loop.f_out_mean(32 / p.f_ref);
    std::printf("  cold start: locked %d at %.2f us, band %d, f %.4f GHz, VCTRL %.0f mV\n", lk,
                (loop.time() - t0) * 1e6, loop.band(), f / 1e9, loop.vctrl() * 1e3);
    check(lk, "logic: cold start at 14.4 locks");
    check(near(f, 3.6e9, 1e6), "logic: mean output within 1 MHz of 3.6 GHz");
    int want = int(std::lround((1.6 / 1.0 - 1) / 0.05));   // band at vmid: 1.6/(1+0.05b) = 1
    check(std::abs(loop.band() - want) <= 1, "logic: the search picks the band at mid-window");
}

// The banded loop of the cold start, with its oscillator at four conditions: 0 as its curves,
// 1 slower by `drift`, 2 and 3 halfway (the supply's part of the move).
static Params drifting(double drift) {
    Params p = ideal(80e-6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12, 100e6, 14.4, true);
    for (int b = 0; b < 32; ++b) {
        double f_mid = 1.6 * 7.2e9 / (1 + 0.05 * b);
        p.vco[b] = {{0.0, 0.7}, {f_mid * (1 - 0.35 * 0.4), f_mid * (1 + 0.35 * 0.4)}};
    }
    p.vco_at_vdd = {0.735, 0.665, 0.665, 0.735};
    p.vco_at_temp = {-40, 125, -40, 125};
    for (double scale : {1.0, 1 - drift, 1 - drift / 2, 1 - drift / 2}) {
        std::array<Curve, 32> table = p.vco;
        for (auto& c : table)
            for (double& y : c.y) y *= scale;
        p.vco_at.push_back(table);
    }
    return p;
}

static void drift_cases() {
    Params p = drifting(0.2);
    double f = p.vco_at[0][3].at(0.35);
    check(near(drift_blend(p, 0, 1, 0.5, 3, 0.35), 0.9 * f, 1), "drift: halfway, 10 % of 20 %");
    check(near(drift_blend(p, 0, 1, 1.7, 3, 0.35), 0.8 * f, 1), "drift: the weight ends at 1");
    check(near(drift_blend(p, 1, 0, 0.25, 3, 0.35), 0.85 * f, 1), "drift: and runs either way");

    // 2 % either way: held, VCTRL moves by about 2 % / (0.4 /V) = 50 mV, the hop settles
    for (auto [from, step, to] : {std::tuple{0, 2, 1}, std::tuple{1, 3, 0}}) {
        Drift d = drift_case(drifting(0.02), from, step, to, 14.4, 12.96);
        std::printf("  drift 2 %% (%d -> %d): held %d, VCTRL %.3f..%.3f V, hop %.3f us\n", from,
                    to, d.held, d.vctrl_min, d.vctrl_max, d.hop * 1e6);
        check(d.held, "drift: 2 % held");
        check(near(d.vctrl_max - d.vctrl_min, 0.05, 0.015), "drift: 2 % moves VCTRL by about 50 mV");
        check(d.hop > 0 && d.hop < 1e-6, "drift: 2 %, the hop settles within 1 us");
    }
    // 30 %: beyond the window (about +-8 %), lock is lost
    Drift d = drift_case(drifting(0.3), 0, 2, 1, 14.4, 12.96);
    std::printf("  drift 30 %%: held %d, VCTRL %.3f..%.3f V\n", d.held, d.vctrl_min, d.vctrl_max);
    check(!d.held, "drift: 30 % is not held");
}

static void parameter_file_errors() {
    const char* path = "/tmp/hutil_model_test.params";
    auto fails = [&](const std::string& text) {
        std::ofstream(path) << text;
        try {
            Params::read(path);
        } catch (const std::runtime_error&) {
            return true;
        }
        return false;
    };
    check(fails("f_ref 250e6\n"), "parameters: a missing entry fails");
    check(fails("f_ref 250e6x\n"), "parameters: a garbled number fails");
    check(fails("f_ref 250e6\nf_ref 250e6\n"), "parameters: an entry given twice fails");
    check(fails(""), "parameters: an empty file fails");
    // a drift table short of a band (the file otherwise complete)
    {
        std::ifstream in("tests/cases/model_tt.params");
        std::string line, text, curve;
        while (std::getline(in, line)) {
            if (line.rfind("vco_at_", 0) != 0) text += line + "\n";
            if (line.rfind("vco_v ", 0) == 0) {   // a rising curve on as many levels
                std::istringstream levels(line.substr(6));
                double v;
                for (int k = 1; levels >> v; ++k) curve += " " + std::to_string(k);
            }
        }
        if (text.empty() || curve.empty()) check(false, "parameters: tests/cases/model_tt.params is readable");
        text += "vco_at_vdd 0.735\nvco_at_temp -40\n";
        for (int b = 0; b < 31; ++b)
            text += "vco_at_0_band_" + std::to_string(b) + curve + "\n";
        check(fails(text), "parameters: a drift table short of a band fails");
        check(!fails(text + "vco_at_0_band_31" + curve + "\n"), "parameters: a whole drift table reads");
        check(fails(text + "vco_at_0_band_31 1 2 3\n"), "parameters: a curve short of a level fails");
    }
    std::remove(path);
}

// 32 bands 3 % apart (7.6 to 3.9 GHz at mid-window), each f_b exp(k (v - 0.35)) on 41 points over 0..0.7 V (Kvco/f = k at
// every control voltage, to the chords' 0.4 %), k_high above v_bend on band `bent` (or none);
// the pump 80 uA at every code, so that the loop gain follows Kvco/f alone.
static Params banded(double k, int bent = -1, double v_bend = 0.7, double k_high = 0) {
    Params p = ideal(80e-6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12, 100e6, 14.4);
    for (int b = 0; b < 32; ++b) {
        double f_mid = 7.6e9 / (1 + 0.03 * b);
        Curve c;
        for (int j = 0; j <= 40; ++j) {
            double v = 0.7 * j / 40;
            double f = f_mid * std::exp(k * (v - 0.35));
            if (b == bent && v > v_bend)
                f = f_mid * std::exp(k * (v_bend - 0.35) + k_high * (v - v_bend));
            c.x.push_back(v);
            c.y.push_back(f);
        }
        p.vco[b] = c;
    }
    return p;
}

static void every_channel() {
    std::vector<double> ns = sweep_channels();
    check(ns.size() == 65 && near(ns.front(), 8.0, 1e-12) && near(ns.back(), 14.4, 1e-12) &&
              near(ns[36], 11.6, 1e-12),
          "sweep: N = 8.0 to 14.4 in 65 steps of 0.1");

    // the linear loop at a channel: Kvco/f 0.4 /V x 250 MHz = 100 MHz/V, 80 uA: the plan's 5.8 MHz
    Params flat_k = banded(0.4);
    ChannelPoint x = channel_point(flat_k, 11.6, 10, 4);
    check(near(flat_k.f_vco(10, x.vctrl), 2 * 11.6 * 250e6, 1e3), "sweep: VCTRL of lock on the band's curve");
    check(near(x.kvco_f, 0.4, 0.004) && near(x.icp, 80e-6, 1e-12), "sweep: Kvco/f and Icp at the lock");
    check(near(x.bandwidth, 5.85e6, 0.06e6) && near(x.peaking_db, 1.0, 0.1),
          "sweep: Kvco/f 0.4 /V, 80 uA: 5.85 MHz, 1.0 dB");
    // half the pump at the code: a lower bandwidth (the code's current is taken)
    flat_k.cp_up[0][2] = flat(40e-6);
    flat_k.cp_dn[0][2] = flat(40e-6);
    check(channel_point(flat_k, 11.6, 10, 2).bandwidth < 0.7 * x.bandwidth,
          "sweep: the trim code's current sets the loop gain");
    bool threw = false;
    try {
        channel_point(flat_k, 14.4, 31, 4);                  // band 31 is far too slow
    } catch (const std::runtime_error&) {
        threw = true;
    }
    check(threw, "sweep: a band that can't reach the channel fails");

    // through the logic at every channel: a flat Kvco/f gives the same bandwidth everywhere
    Params p = banded(0.4);
    double lo = 1e99, hi = 0;
    int locked = 0;
    for (double n : ns) {
        int band, trim;
        double v;
        if (!logic_pick(p, n, band, trim, v)) {
            std::printf("  N = %.1f: no lock\n", n);
            continue;
        }
        ++locked;
        ChannelPoint c = channel_point(p, n, band, trim);
        check(near(c.vctrl, v, 0.01) || n != 11.6, "sweep: the loop rests at the VCTRL of lock (N = 11.6)");
        lo = std::min(lo, c.bandwidth);
        hi = std::max(hi, c.bandwidth);
    }
    std::printf("  flat Kvco/f: %d of 65 locked, %.3f..%.3f MHz\n", locked, lo / 1e6, hi / 1e6);
    check(locked == 65, "sweep: every channel locks");
    check(hi / lo < 1.01 && near(lo, 5.85e6, 0.06e6), "sweep: flat Kvco/f, the same bandwidth at every channel");

    // a bend: band 10 at 0.25 /V above 0.36 V; N = 11.8 locks there (band 10's middle is
    // N = 11.69, band 9's 11.97) and has the least bandwidth
    Params q = banded(0.4, 10, 0.36, 0.25);
    std::vector<ChannelPoint> pts;
    for (double n : ns) {
        int band, trim;
        double v;
        if (logic_pick(q, n, band, trim, v)) pts.push_back(channel_point(q, n, band, trim));
    }
    size_t w = worst_bandwidth(pts, BANDWIDTH_CENTRE);
    std::printf("  bend on band 10 above 0.36 V: least %.2f MHz at N = %.1f, band %d, VCTRL %.0f mV\n",
                pts[w].bandwidth / 1e6, pts[w].n, pts[w].band, pts[w].vctrl * 1e3);
    check(pts.size() == 65 && pts[w].band == 10 && near(pts[w].n, 11.8, 1e-9) && pts[w].vctrl > 0.36,
          "sweep: the least bandwidth is at the bend's channel");
    LinearLoop bent{80e-6, 0.25 * 250e6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12};
    check(near(pts[w].bandwidth / bent.bandwidth(), 1, 0.01), "sweep: there, the loop of Kvco/f 0.25 /V");
}

static void worst_of_channels() {
    auto pt = [](double n, double bw, double pk) {
        ChannelPoint x;
        x.n = n;
        x.bandwidth = bw;
        x.peaking_db = pk;
        return x;
    };
    // 4.5 MHz is farther from 5.66 than 6.9 by ratio; 7.3 farther than 4.5
    std::vector<ChannelPoint> a{pt(8.0, 6.9e6, 0.9), pt(11.6, 4.5e6, 1.3), pt(14.4, 6.0e6, 1.1)};
    std::vector<ChannelPoint> b(a.rbegin(), a.rend());
    check(a[worst_bandwidth(a, BANDWIDTH_CENTRE)].n == 11.6 &&
              b[worst_bandwidth(b, BANDWIDTH_CENTRE)].n == 11.6,
          "worst: the lowest bandwidth, in both orders");
    a[0].bandwidth = b[2].bandwidth = 7.3e6;
    check(a[worst_bandwidth(a, BANDWIDTH_CENTRE)].n == 8.0 &&
              b[worst_bandwidth(b, BANDWIDTH_CENTRE)].n == 8.0,
          "worst: the highest bandwidth where it is farther, in both orders");
    check(a[worst_peaking(a)].n == 11.6 && b[worst_peaking(b)].n == 11.6,
          "worst: the highest peaking, in both orders");
    bool threw = false;
    try {
        worst_peaking({});
    } catch (const std::runtime_error&) {
        threw = true;
    }
    check(threw, "worst: no channel fails");
}

static void pump_die_entries() {
    const char* path = "/tmp/hutil_model_dies.params";
    std::ifstream in("tests/cases/model_tt.params");
    std::string line, base;
    while (std::getline(in, line))          // the stored file less its own dies
        if (line.rfind("pump_die", 0) != 0) base += line + "\n";
    auto die = [](int seed, double scale, bool whole = true) {
        std::string t = "pump_die_" + std::to_string(seed) + "_v 0.15 0.35 0.55\n";
        for (int c = 0; c < (whole ? 8 : 7); ++c)
            for (const char* s : {"up", "dn"}) {
                char buf[120];
                double i = scale * 80e-6 * (5 + c) / 9;
                std::snprintf(buf, sizeof buf, "pump_die_%d_%s_%d %g %g %g\n", seed, s, c, i, i, i);
                t += buf;
            }
        return t;
    };
    auto reads = [&](const std::string& text, Params* out = nullptr) {
        std::ofstream(path) << text;
        try {
            Params p = Params::read(path);
            if (out) *out = p;
        } catch (const std::runtime_error&) {
            return false;
        }
        return true;
    };
    Params p;
    check(reads(base + "pump_dies 3 5\n" + die(3, 0.9) + die(5, 1.1), &p) && p.pump_dies.size() == 2 &&
              p.pump_dies[1].seed == 5,
          "pump dies: two whole dies read");
    if (p.pump_dies.size() == 2) {
        Params q = p.on_die(1);
        check(near(q.icp_up(false, 4).at(0.35), 1.1 * 80e-6, 1e-12) &&
                  near(q.icp_up(true, 4).at(0.35), p.icp_up(true, 4).at(0.35), 1e-15),
              "pump dies: a die's normal gear replaces the nominal, fast gear kept");
    }
    check(!reads(base + "pump_dies 3 5\n" + die(3, 0.9)), "pump dies: a die listed and missing fails");
    check(!reads(base + "pump_dies 3\n" + die(3, 0.9, false)), "pump dies: a die short of a code fails");
    check(!reads(base + "pump_dies 3.5\n" + die(3, 0.9)), "pump dies: a seed that is not a whole number fails");
    check(!reads(base + "pump_dies 3\n" + die(3, -0.9)), "pump dies: a current that is not positive fails");
    std::remove(path);
}

// The pump's magnitude code: its law, the event model's charge at a code, the comparator.
static void pump_code() {
    Params p = ideal(80e-6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12, 0, 14);
    p.cp_die_gain = 1.25;
    check(near(p.cp_scale(32), 1.25, 1e-12) && near(p.cp_scale(42), 1.5, 1e-12) &&
              near(p.cp_scale(0), 0.45, 1e-12), "pump code: 1.25 x (1 + 0.02 (c - 32)) at 32, 42, 0");

    // the open loop's charge per cycle at code 42 on this die: 1.5 x Icp x the FB lag
    {
        auto pins = std::make_unique<PinControl>(14, 0);
        pins->set.en = true;
        pins->set.hold = false;
        pins->set.pfd_rst_n = pins->set.mmd_rst_n = true;
        pins->set.cal = 42;
        Loop loop(p, std::move(pins));
        loop.preset(0.35);
        std::vector<double> fb;
        loop.on_fb = [&](double t) { fb.push_back(t); };
        std::vector<RefRecord> refs;
        loop.on_ref = [&](const RefRecord& r) { refs.push_back(r); };
        loop.run(200e-9);
        double lag = std::remainder(fb.back() - refs.back().t, 4e-9);
        check(near(refs.back().charge, 1.5 * 80e-6 * lag, 0.03e-15), "pump code: charge per cycle x 1.5 at code 42");
    }

    // the comparator: decided at cal_clk's rise with cal_en, hold and en high, and only then
    struct Recorder : PinControl {
        Recorder() : PinControl(8, 0) {}
        void comparator(bool icmp) override { answers.push_back(icmp); }
        std::vector<int> answers;
    };
    auto owned = std::make_unique<Recorder>();
    Recorder& r = *owned;
    p.cp_cal_settle = 100e-9;
    Loop loop(p, std::move(owned));
    r.set.en = r.set.hold = r.set.cal_en = true;
    loop.update();
    for (int code : {23, 21}) {
        r.set.cal = code;
        loop.update();
        loop.run(130e-9);
        r.set.cal_clk = true;
        loop.update();
        loop.run(8e-9);
        r.set.cal_clk = false;
        loop.update();
    }
    r.set.cal = 30;                        // clocked 10 ns after the change: early
    loop.update();
    loop.run(10e-9);
    r.set.cal_clk = true;
    loop.update();
    r.set.cal_clk = false;
    r.set.cal_en = false;
    loop.update();
    r.set.cal_clk = true;                  // without cal_en: no decision
    loop.update();
    check(r.answers == std::vector<int>({1, 0, 1}), "pump code: 1.025 too large, 0.975 not, no decision without cal_en");
    check(loop.calibration_errors() == 1, "pump code: a decision 10 ns after a code change counted early");

    const char* path = "/tmp/hutil_model_test_pump.params";
    std::ifstream in("tests/cases/model_tt.params");
    std::string line, text;
    while (std::getline(in, line)) {
        // the stored file less its pump law: the defaults and the keys' own reading below
        if (line.rfind("cp_cal_", 0) != 0 && line.rfind("cp_die_gain", 0) != 0) text += line + "\n";
    }
    auto reads = [&](const std::string& extra, double* gain) {
        std::ofstream(path) << text + extra;
        try {
            *gain = Params::read(path).cp_scale(40);
        } catch (const std::runtime_error&) {
            return false;
        }
        return true;
    };
    double g = 0;
    check(reads("", &g) && near(g, 1.16, 1e-12), "pump code: defaults 1, 0.02, 32 when the file leaves them out");
    check(reads("cp_die_gain 0.5\ncp_cal_step 0.025\ncp_cal_nominal 24\n", &g) && near(g, 0.7, 1e-12),
          "pump code: keys read");
    check(!reads("cp_cal_step 0\n", &g), "pump code: a step of 0 fails");
    check(!reads("cp_cal_step 0.04\n", &g), "pump code: a negative current at code 0 fails");
    check(!reads("cp_die_gain 1 2\n", &g), "pump code: two values fail");
    std::remove(path);
    // the stored tt parameters carry the pump's law, (16 + c)/(16 + 12) about the nominal die's
    // code 12, which is also the logic's code after reset (hutil_ctrl's PUMP_NOMINAL)
    {
        Params t = Params::read("tests/cases/model_tt.params");
        check(t.cp_cal_nominal == 12 && near(t.cp_scale(40), 2.0, 1e-6) && near(t.cp_scale(0), 16.0 / 28, 1e-6),
              "pump code: the stored tt parameters' law, code 12 nominal, 2.0 at 40, 0.571 at 0");
    }

    // a run from a preset (settle) holds the pump at the code its curves were measured at: the
    // same trace under the default law about 32 and under (16 + c)/(16 + 12) about 12
    {
        Params a = ideal(80e-6, 3.3e3, 80e-12, 2e-12, 2e3, 0.5e-12, 100e6, 14);
        Params b = a;
        b.cp_cal_nominal = 12;
        b.cp_cal_step = 1.0 / 28;
        const std::string c = "test_model_settle.case", ta = "test_model_a.trace", tb = "test_model_b.trace";
        std::ofstream(c) << "band 0\ntrim 4\nvpre 0.33\nphi0 0\nn_int 14\nfrac 0\nt_mmd 1e-9\n"
                            "t_pfd 2.5e-9\nt_ref 2e-9\nt_stop 300e-9\n";
        settle(a, c, ta);
        settle(b, c, tb);
        auto slurp = [](const std::string& f) {
            std::ifstream in(f);
            std::stringstream ss;
            ss << in.rdbuf();
            return ss.str();
        };
        std::string sa = slurp(ta), sb = slurp(tb);
        check(!sa.empty() && sa == sb, "pump code: a run from a preset holds the nominal code under either law");
        Params d = b;
        d.cp_die_gain = 1.0 + 20.0 / 28;       // the pump at code 32 under that law: 1.71x
        settle(d, c, tb);
        check(slurp(tb) != sa, "pump code: a pump at 1.71x gives another trace (the test can fail)");
        std::remove(c.c_str());
        std::remove(ta.c_str());
        std::remove(tb.c_str());
    }
}

int main() {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    for (auto test : {linear_loop_on_the_review_values, charge_per_cycle, mmd_counts,
                      parameter_file_errors, event_model_against_the_linear_loop,
                      cold_start_around_the_logic, drift_cases, every_channel, worst_of_channels,
                      pump_die_entries, pump_code}) {
        try {
            test();
        } catch (const std::exception& e) {
            check(false, std::string("stopped: ") + e.what());
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
