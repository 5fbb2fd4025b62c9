// The model's cases: what the bench "model" and the loop bench run.
#pragma once

#include "hutil_model.h"

#include <string>
#include <vector>

namespace hutil {

// Registers of hutil_ctrl
enum Register {
    CTRL = 0x0, N_INT = 0x1, FRAC = 0x2, BAND_OVR = 0x3, TABLE_IDX = 0x4, TABLE_DATA = 0x5,
    CAL_TOL = 0x6, TRIM = 0x7, PRECHARGE = 0x8, CLOSE = 0x9, STATUS = 0xA, IRQ = 0xB
};
enum Ctrl : uint16_t { START = 1, HOP = 2, TABLE_CAL = 4, RERUN = 8, STOP = 16 };

struct Channel {
    int n_int, frac;
    double n() const { return n_int + frac / 65536.0; }
    static Channel of(double n);
};

// Time from t0 after which the mean OUT2 frequency over each window of REF cycles ending at a
// REF edge stays within tol of f_target to the last record; negative if it is outside at the
// end.
double settle_time(const std::vector<RefRecord>& records, double t0, double f_target, double tol,
                   int window);

// The pump's charge over one REF cycle whose FB edge lags REF by e, at the pump's output v_in.
double cycle_charge(const Params& p, bool fast, int trim, double e, double v_in);

// The control voltage at which band gives f_vco, inside the window; negative where none.
double vctrl_for(const Params& p, int band, double f_vco, double margin = 0.15);

// A loop around the logic, out of reset, with the channel's N in its shadow registers;
// returns the time of the reset's release.
double logic_start(Loop& loop, Channel c);
// runs until the logic reports lock, at most t_max; true if it did
bool run_to_lock(Loop& loop, double t_max);

// Calibrated and locked at the oscillator's conditions `from` (Params::vco_at), then moved while
// locked: the supply's part as a step to `step` (the other supply at the same temperature), the
// temperature's as a slow ramp to `to`; then a 10 % hop. Needs vco_at.
struct Drift {
    static constexpr double t_supply = 0.1e-6;      // supply step
    static constexpr double t_wait = 1e-6;          // before the temperature moves
    static constexpr double t_temperature = 4e-6;   // temperature ramp
    static constexpr double t_after = 1e-6;
    bool held = false;                  // locked throughout, VCTRL inside the window
    double vctrl_min = 0, vctrl_max = 0;
    double hop = 0;                     // the hop's settle time (negative: not within 1 MHz)
    int divider_unlocks = 0;
};
Drift drift_case(const Params& p, int from, int step, int to, double n_from, double n_to);
// f_vco of condition table a moving to b, weight w in 0..1
double drift_blend(const Params& p, int a, int b, double w, int band, double v);

// The every-channel sweep (R32). One channel on one pump die: the band and trim code the logic
// settles on in a cold start, the control voltage of lock on that band's curve,
// f_vco(band, vctrl) = 2 N f_ref, and there Kvco/f and the pump's current (UP + DN)/2 at the
// trim code; the linear loop's bandwidth and peaking on them.
struct ChannelPoint {
    double n = 0;
    int band = -1, trim = -1;
    int die = 0;                        // the pump die's seed; 0 the nominal pump
    double vctrl = 0, kvco_f = 0, icp = 0;
    double bandwidth = 0, peaking_db = 0;
};
// N = 8.0, 8.1, ... 14.4: the channels from 2.0 to 3.6 GHz in steps of 25 MHz
std::vector<double> sweep_channels();
// The linear loop at channel n on band and trim, on p's pump (Params::on_die for a die)
ChannelPoint channel_point(const Params& p, double n, int band, int trim, int die = 0);
// The band and trim code the logic holds once locked after a cold start at channel n, and
// the mean control voltage then; false where it does not lock within 10 us
bool logic_pick(const Params& p, double n, int& band, int& trim, double& vctrl);
// The worst of points: the bandwidth farthest from `centre` by ratio, the highest peaking (the
// first of equals)
size_t worst_bandwidth(const std::vector<ChannelPoint>& points, double centre);
size_t worst_peaking(const std::vector<ChannelPoint>& points);
// The specification's bandwidth, 4 to 8 MHz: its middle by ratio ranks the channels
constexpr double BANDWIDTH_CENTRE = 5.657e6;

int figures(const Params& p);
int settle(const Params& p, const std::string& case_file, const std::string& out_file);
int charges(const Params& p, const std::string& edge_file, const std::string& out_file);

}  // namespace hutil
