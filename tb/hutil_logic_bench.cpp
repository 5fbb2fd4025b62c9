// The logic's bench (bench logic): hutil_ctrl, Verilated, closes its loops on the loop model.
#include "cases.h"
#include "hutil_model.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace hutil;

namespace {

enum MoreRegisters { DRIFT = 0xC, COUNT = 0xD, N_TAKEN_INT = 0xE, N_TAKEN_FRAC = 0xF };
enum State { IDLE = 0, PRECHARGE = 1, SEARCH = 2, CLOSE = 3, FAST = 4, ACQUIRE = 5, LOCKED = 6,
             HOP_STATE = 7, REARM = 8, FAIL = 9 };

const double TOL = 1e6;               // within 1 MHz
const int WINDOW = 32;                // REF cycles of the frequency mean

int failures = 0;
int cases = 0;
int case_failures = 0;
std::vector<std::string> missed;

void check(bool ok, const std::string& what) {
    if (ok) return;
    ++failures;
    ++case_failures;
    std::printf("FAIL: %s\n", what.c_str());
}

void run_case(const std::string& name, const std::function<void()>& body) {
    ++cases;
    case_failures = 0;
    try {
        body();
    } catch (const std::exception& e) {
        check(false, name + ": " + e.what());
    }
    std::printf("case %s: %s\n", name.c_str(), case_failures ? "FAIL" : "pass");
    if (case_failures) missed.push_back(name);
    std::fflush(stdout);
}

int field(uint16_t r, int lsb, int bits) { return (r >> lsb) & ((1 << bits) - 1); }

double mean_frequency(const Loop& loop) { return loop.f_out_mean(WINDOW / loop.params().f_ref); }

// the pump's code on icp_cal (N_TAKEN_INT bits 13:8), and the code its law gives: the largest
// whose current is not above target
int pump_code(Loop& loop) { return field(loop.read_reg(N_TAKEN_INT), 8, 6); }

int expected_pump_code(const Params& p) {
    int c = 0;
    for (int k = 0; k < 64; ++k)
        if (p.cp_scale(k) <= 1 + p.cp_cal_offset) c = k;
    return c;
}

void set_shadow(Loop& loop, Channel c, bool int_first) {
    if (int_first) {
        loop.write_reg(N_INT, c.n_int);
        loop.write_reg(FRAC, c.frac);
    } else {
        loop.write_reg(FRAC, c.frac);
        loop.write_reg(N_INT, c.n_int);
    }
}

// Locked at the channel, held a microsecond: the logic's and the loop's view agree.
void expect_locked_at(Loop& loop, Channel c, double f_ref, const std::string& what) {
    loop.run(1e-6);
    uint16_t s = loop.read_reg(STATUS);
    check(loop.locked() && field(s, 9, 4) == LOCKED, what + ": locked (state " +
          std::to_string(field(s, 9, 4)) + ")");
    double f = mean_frequency(loop), target = c.n() * f_ref;
    check(std::abs(f - target) < TOL, what + ": mean output " + std::to_string(f / 1e9) +
          " GHz against " + std::to_string(target / 1e9));
    double v = loop.vctrl(), vdd = loop.params().vdd;
    check(v > 0.15 && v < vdd - 0.15, what + ": VCTRL " + std::to_string(v) + " V in the window");
    check(!field(s, 2, 1), what + ": no cal_fail");
}

// A START or HOP; locked falls two REF cycles after the write (the take, then the sequencer).
void command(Loop& loop, uint16_t ctrl) {
    loop.write_reg(CTRL, ctrl);
    loop.run(3 / loop.params().f_ref);
}

// Reset, N in the shadow registers, START; to lock within t_max. Returns the release time.
double cold_start(Loop& loop, Channel c, uint16_t ctrl, double t_max, bool* locked) {
    double t0 = logic_start(loop, c);
    command(loop, ctrl | START);
    *locked = run_to_lock(loop, t_max);
    return t0;
}

Params scaled(const Params& p, int band, double f_mid) {
    Params q = p;
    double s = f_mid / p.f_vco(band, p.vdd / 2);
    for (auto& c : q.vco)
        for (auto& y : c.y) y *= s;
    return q;
}

void cold_case(const Params& p, double n) {
    Loop loop(p, std::make_unique<LogicControl>());
    Channel c = Channel::of(n);
    bool locked;
    double t0 = cold_start(loop, c, 0, 8e-6, &locked);
    check(locked, "no lock within 8 us of START");
    if (!locked) return;
    expect_locked_at(loop, c, p.f_ref, "cold start");
    check(loop.sequence_errors() == 0, "the PFD left reset before the pump settled (" +
          std::to_string(loop.sequence_errors()) + ")");
    double ts = settle_time(loop.records(), t0, c.n() * p.f_ref, TOL, WINDOW);
    int code = pump_code(loop);
    check(std::abs(code - p.cp_cal_nominal) <= 2 && code == expected_pump_code(p),
          "pump code " + std::to_string(code) + " on the nominal die");
    check(loop.calibration_errors() == 0, "pump code decided before its sense node settled");
    std::printf("  N %.4f: band %d, VCTRL %.0f mV, within 1 MHz %.2f us after the reset, pump code %d\n",
                n, loop.band(), loop.vctrl() * 1e3, ts * 1e6, code);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: hutil_logic_bench PARAMS\n");
        return 2;
    }
    Params p;
    try {
        p = Params::read(argv[1]);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "hutil_logic_bench: %s\n", e.what());
        return 2;
    }
    const double t_ref = 1 / p.f_ref;

    run_case("cold_start_8.0", [&] { cold_case(p, 8.0); });
    run_case("cold_start_14.4", [&] { cold_case(p, 14.4); });

    // Both channels stored, then hops across 14.0 with the shadow N written in either order
    // (14.9 in the shadow registers on the way each time), then a refused N.
    {
        Loop loop(p, std::make_unique<LogicControl>());
        Channel low = Channel::of(13.9), high = Channel::of(14.2);
        bool stored = false;
        run_case("hops_across_14", [&] {
            bool locked;
            cold_start(loop, high, 0, 8e-6, &locked);
            check(locked, "no lock at 14.2");
            set_shadow(loop, low, true);
            command(loop, START);
            check(run_to_lock(loop, 8e-6), "no lock at 13.9");
            stored = true;
            for (int k = 0; k < 2; ++k) {
                Channel from = k ? high : low, to = k ? low : high;
                std::string what = k ? "hop 14.2 -> 13.9, FRAC first" : "hop 13.9 -> 14.2, N_INT first";
                loop.run(1e-6);
                set_shadow(loop, to, k == 0);
                loop.run(0.2e-6);
                check(loop.read_reg(N_TAKEN_FRAC) == from.frac && loop.locked(),
                      what + ": the shadow N is not taken before HOP");
                check(std::abs(mean_frequency(loop) - from.n() * p.f_ref) < TOL,
                      what + ": the loop stays at its channel before HOP");
                int unlocks = loop.divider_unlocks();
                double t_hop = loop.time();
                command(loop, HOP);
                check(field(loop.read_reg(STATUS), 9, 4) == HOP_STATE, what + ": no HOP state (a search?)");
                check(run_to_lock(loop, 4e-6), what + ": no lock");
                expect_locked_at(loop, to, p.f_ref, what);
                check(field(loop.read_reg(N_TAKEN_INT), 0, 8) == to.n_int && loop.read_reg(N_TAKEN_FRAC) == to.frac,
                      what + ": N taken");
                double ts = settle_time(loop.records(), t_hop, to.n() * p.f_ref, TOL, WINDOW);
                std::printf("  %s: within 1 MHz %.2f us after HOP, divider unlocks %d\n", what.c_str(),
                            ts * 1e6, loop.divider_unlocks() - unlocks);
            }
        });

        run_case("refused_n", [&] {
            if (!stored) throw std::runtime_error("needs the loop of hops_across_14");
            Channel bad{14, 26215};          // 14.40001
            set_shadow(loop, bad, true);
            command(loop, HOP);
            loop.run(2e-6);
            uint16_t s = loop.read_reg(STATUS);
            check(field(s, 3, 1), "RANGE_ERR not set");
            check(field(loop.read_reg(IRQ), 3, 1), "IRQ.RANGE not set");
            check(field(loop.read_reg(N_TAKEN_INT), 0, 8) == 13 && loop.read_reg(N_TAKEN_FRAC) == Channel::of(13.9).frac,
                  "the N taken moved");
            expect_locked_at(loop, Channel::of(13.9), p.f_ref, "after the refusal");
        });
    }

    // Reference 12 % fast: the band is out of reach, lock is lost, the search runs again.
    run_case("loss_and_relock", [&] {
        Loop loop(p, std::make_unique<LogicControl>());
        Channel c = Channel::of(11.0);
        bool locked;
        cold_start(loop, c, RERUN, 8e-6, &locked);
        check(locked, "no first lock");
        loop.run(1e-6);
        int band_before = loop.band();
        const double step = 0.12, t1 = std::ceil(loop.time() / t_ref) * t_ref;
        loop.ref_shift = [=](double t) { return t > t1 ? -(t - t1) * step / (1 + step) : 0.0; };
        double t_lost = -1;
        for (double t_end = loop.time() + 4e-6; loop.time() < t_end; loop.run(t_ref))
            if (!loop.locked()) {
                t_lost = loop.time();
                break;
            }
        check(t_lost > 0, "lock not lost within 4 us of the reference step");
        if (t_lost < 0) return;
        check(run_to_lock(loop, 10e-6), "no relock within 10 us of the loss");
        check(field(loop.read_reg(IRQ), 1, 1), "IRQ.LOSS not set");
        loop.run(1e-6);
        double f_ref_new = p.f_ref * (1 + step);
        double f = mean_frequency(loop);
        check(std::abs(f - c.n() * f_ref_new) < TOL,
              "relocked output " + std::to_string(f / 1e9) + " GHz, expected " +
              std::to_string(c.n() * f_ref_new / 1e9));
        std::printf("  band %d before, %d after; lock lost %.2f us after the step\n", band_before,
                    loop.band(), (t_lost - t1) * 1e6);
    });

    // Drift seen on the channel in use carried to a hop: both channels stored, then
    // the reference 7 % slow (the oscillator seems 7 % fast), a search again at the channel in
    // use, and a hop that must take the stored band shifted by the drift, with no fallback.
    run_case("hop_after_drift", [&] {
        Loop loop(p, std::make_unique<LogicControl>());
        Channel a = Channel::of(12.0), b = Channel::of(13.0);
        bool locked;
        cold_start(loop, b, 0, 8e-6, &locked);
        check(locked, "no lock at 13.0");
        int stored_b = loop.band();
        set_shadow(loop, a, true);
        command(loop, START);
        check(run_to_lock(loop, 8e-6), "no lock at 12.0");
        int stored_a = loop.band();
        const double step = -0.07, t1 = std::ceil(loop.time() / t_ref) * t_ref;
        loop.ref_shift = [=](double t) { return t > t1 ? -(t - t1) * step / (1 + step) : 0.0; };
        loop.run(2e-6);
        command(loop, START);
        check(run_to_lock(loop, 8e-6), "no lock after the search at 12.0");
        int drift = field(loop.read_reg(DRIFT), 0, 6);
        if (drift >= 32) drift -= 64;
        check(drift == loop.band() - stored_a, "DRIFT " + std::to_string(drift) + ", band " +
              std::to_string(loop.band()) + " against stored " + std::to_string(stored_a));
        set_shadow(loop, b, false);
        command(loop, HOP);
        check(field(loop.read_reg(STATUS), 9, 4) == HOP_STATE, "no HOP state");
        check(run_to_lock(loop, 4e-6), "no lock after the hop");
        uint16_t s = loop.read_reg(STATUS);
        check(field(s, 13, 2) == 0, "the hop fell back to a search");
        check(loop.band() == stored_b + drift, "hop band " + std::to_string(loop.band()) +
              ", stored " + std::to_string(stored_b) + " + drift " + std::to_string(drift));
        expect_locked_at(loop, b, p.f_ref * (1 + step), "hop after drift");
        std::printf("  stored bands %d (12.0) and %d (13.0), drift %d, hop band %d\n", stored_a,
                    stored_b, drift, loop.band());
    });

    // Fast oscillator, N = 8.0, band 31 at 4.10 GHz mid-window: reachable, must lock.
    run_case("calibration_end_low_reachable", [&] {
        Params q = scaled(p, 31, 4.10e9);
        Loop loop(q, std::make_unique<LogicControl>());
        bool locked;
        cold_start(loop, Channel::of(8.0), 0, 8e-6, &locked);
        uint16_t s = loop.read_reg(STATUS);
        check(!field(s, 2, 1), "cal_fail set where band 31 reaches N = 8.0");
        check(locked, "no lock");
        if (locked) expect_locked_at(loop, Channel::of(8.0), q.f_ref, "R6 A");
        check(loop.band() == 31, "band " + std::to_string(loop.band()) + ", 31 expected");
        std::printf("  band 31 count %d against 64\n", field(loop.read_reg(COUNT), 0, 8));
    });

    // Band 0 5.1 % low mid-window at N = 14.4, inside this oscillator's reach (its bands reach
    // about 8 % either way): must lock.
    run_case("calibration_end_high_reachable", [&] {
        Params q = scaled(p, 0, 7.2e9 * 0.949);
        Loop loop(q, std::make_unique<LogicControl>());
        bool locked;
        cold_start(loop, Channel::of(14.4), 0, 8e-6, &locked);
        uint16_t s = loop.read_reg(STATUS);
        check(!field(s, 2, 1), "cal_fail set where band 0 reaches N = 14.4");
        check(locked, "no lock");
        if (locked) expect_locked_at(loop, Channel::of(14.4), q.f_ref, "R6 B reachable");
        check(loop.band() == 0, "band " + std::to_string(loop.band()) + ", 0 expected");
        std::printf("  band 0 count %d against 115.2\n", field(loop.read_reg(COUNT), 0, 8));
    });

    // Band 0 9 % low mid-window, past the top of its window and inside one step: must fail.
    run_case("calibration_end_high_fails", [&] {
        Params q = scaled(p, 0, 7.2e9 * 0.91);
        Loop loop(q, std::make_unique<LogicControl>());
        logic_start(loop, Channel::of(14.4));
        loop.write_reg(IRQ, 0xF);
        loop.write_reg(CTRL, START | 0x0400);     // IRQ_EN: FAIL
        loop.run(3e-6);
        uint16_t s = loop.read_reg(STATUS);
        check(field(s, 2, 1) && field(s, 9, 4) == FAIL, "no FAIL with band 0 9 % low (state " +
              std::to_string(field(s, 9, 4)) + ")");
        check(field(loop.read_reg(IRQ), 2, 1), "IRQ.FAIL not set");
        check(!loop.pins().en && !loop.locked(), "en or locked high in FAIL");
        std::printf("  band 0 count %d against 115.2\n", field(loop.read_reg(COUNT), 0, 8));
    });

    // Dies whose pump runs 0.70x and 1.45x of nominal: the code brings them within a step.
    run_case("pump_code_dies", [&] {
        for (double gain : {0.70, 1.45}) {
            Params q = p;
            q.cp_die_gain = gain;
            Loop loop(q, std::make_unique<LogicControl>());
            bool locked;
            cold_start(loop, Channel::of(11.0), 0, 8e-6, &locked);
            std::string what = "die gain " + std::to_string(gain);
            check(locked, what + ": no lock");
            if (locked) expect_locked_at(loop, Channel::of(11.0), q.f_ref, what);
            uint16_t s = loop.read_reg(STATUS);
            int code = pump_code(loop);
            double current = q.cp_scale(code);
            check(code == expected_pump_code(q) && !field(s, 15, 1),
                  what + ": pump code " + std::to_string(code) + ", PUMP_FAIL " + std::to_string(field(s, 15, 1)));
            check(current > 1 - 1.5 * q.cp_cal_step * gain && current <= 1,
                  what + ": pump current " + std::to_string(current) + " of nominal");
            std::printf("  %s: pump code %d, current %.3f of nominal\n", what.c_str(), code, current);
        }
    });

    // Dies beyond the code's reach, by the pump's law in the parameters: one whose current at
    // code 63 is 0.89 of nominal (63 too small), one whose current at code 0 is 1.08 (0 too
    // large). CAL_FAIL and PUMP_FAIL with the FAIL flag, and the loop closes on the end code.
    run_case("pump_code_out_of_reach", [&] {
        for (auto [end_code, end_current] : {std::pair{63, 0.89}, std::pair{0, 1.08}}) {
            Params q = p;
            q.cp_die_gain = 1;
            double gain = end_current / q.cp_scale(end_code);
            q.cp_die_gain = gain;
            Loop loop(q, std::make_unique<LogicControl>());
            std::string what = "die gain " + std::to_string(gain);
            logic_start(loop, Channel::of(11.0));
            loop.write_reg(IRQ, 0xF);
            loop.write_reg(CTRL, START | 0x0400);     // IRQ_EN: FAIL
            bool locked = run_to_lock(loop, 8e-6);
            uint16_t s = loop.read_reg(STATUS);
            int code = pump_code(loop);
            check(code == end_code, what + ": pump code " + std::to_string(code) + ", " + std::to_string(end_code) + " expected");
            check(field(s, 15, 1) && field(s, 2, 1), what + ": PUMP_FAIL " + std::to_string(field(s, 15, 1)) +
                  ", CAL_FAIL " + std::to_string(field(s, 2, 1)));
            check(field(loop.read_reg(IRQ), 2, 1), what + ": IRQ.FAIL not set");
            check(locked && field(s, 9, 4) == LOCKED, what + ": the loop does not lock on the end code");
            double f = mean_frequency(loop), target = 11.0 * q.f_ref;
            check(std::abs(f - target) < TOL, what + ": mean output " + std::to_string(f / 1e9) + " GHz");
            std::printf("  %s: pump code %d, current %.3f of nominal, PUMP_FAIL %d, CAL_FAIL %d, locked %d\n",
                        what.c_str(), code, q.cp_scale(code), field(s, 15, 1), field(s, 2, 1), int(locked));
        }
    });

    std::printf("cases = %d\n", cases);
    std::printf("failures = %d\n", failures);
    for (const auto& m : missed) std::printf("missed case: %s\n", m.c_str());
    return 0;
}
