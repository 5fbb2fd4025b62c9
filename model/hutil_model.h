// HUTIL loop model: event-driven, around the Verilated logic.
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace hutil {

// y(x) by straight lines between points, extended by the end segments.
struct Curve {
    std::vector<double> x, y;
    double at(double v) const;
    double slope(double v) const;
};

struct Params {
    double f_ref = 250e6;
    double vdd = 0.7;

    // charge pump: [gear: 0 normal, 1 fast][trim code], currents as magnitudes (A)
    std::array<std::array<Curve, 8>, 2> cp_up, cp_dn;
    Curve cp_off;                       // leakage into the output with both switches off
    double t_rst = 34e-12;              // PFD reset pulse
    double q_sw = 0;                    // charge into the filter at each reset (switching)

    // bias, precharge and hold
    bool has_hold = false;
    Curve vmid_after_en;                // vmid against time since en rose
    double hold_offset = 0;             // held v_in less vmid
    double hold_r = 200;                // hold buffer's output resistance
    double hold_i = 0.6e-3;             // and its current limit
    double cp_settle_en = 0;            // charge pump settled this long after en rises
    double cp_settle_hold = 0;          // and after hold falls

    // the pump's magnitude code c (icp_cal) and its calibration (optional keys; these defaults):
    // I(c) = I_curves x die_gain x (1 + cal_step (c - cal_nominal)); the comparator answers 1
    // while cal_en and hold are high and the unit trim's I(c) exceeds I_curves x (1 + cal_offset)
    double cp_die_gain = 1;             // this die's pump current against the curves'
    double cp_cal_step = 0.02;          // a code step, share of the current at cal_nominal
    int cp_cal_nominal = 32;
    double cp_cal_offset = 0;           // the comparator's threshold off target, share
    double cp_cal_settle = 0;           // sense node settled this long after a code change

    // filter
    double r1a = 1.65e3, r1b = 1.65e3, c1 = 80e-12, c2 = 2e-12, r3 = 2e3, c3 = 0.5e-12;
    double r_fast = 100, r_pre1 = 200, r_pre3 = 300;

    // oscillator: f_vco against v_ctrl for each band (empty: not characterised)
    std::array<Curve, 32> vco;
    // and at other supplies and temperatures (the drift cases; optional): vco_at[k][band] on the
    // same control levels, at vco_at_vdd[k] and vco_at_temp[k]
    std::vector<double> vco_at_vdd, vco_at_temp;
    std::vector<std::array<Curve, 32>> vco_at;

    // tracking divider: free-running f_ilfd / (f_vco/2) against v_ctrl at some bands, and its
    // lock range as fractions of f_vco/2 off its free-running frequency
    std::vector<int> ilfd_bands;
    std::vector<Curve> ilfd_ratio;
    double ilfd_lock_low = -0.3, ilfd_lock_high = 0.4;

    // drawn charge pump dies after the pump's calibration (optional): each die's UP and DN
    // magnitudes at each trim code in normal gear; without them the nominal pump stands alone
    struct PumpDie {
        int seed;
        std::array<Curve, 8> up, dn;
    };
    std::vector<PumpDie> pump_dies;

    // multi-modulus divider
    double mmd_delay = 50e-12;
    int mmd_sync = 2;
    int mmd_sample = 3;
    bool mmd_reset_loads_pins = false;

    double f_vco(int band, double v) const;
    double kvco(int band, double v) const;   // df_vco/dv
    double ilfd_ratio_at(int band, double v) const;
    const Curve& icp_up(bool fast, int trim) const { return cp_up[fast][trim]; }
    const Curve& icp_dn(bool fast, int trim) const { return cp_dn[fast][trim]; }
    // the pump's current at code c against the curves'
    double cp_scale(int code) const { return cp_die_gain * (1 + cp_cal_step * (code - cp_cal_nominal)); }
    // these parameters with pump die k's normal-gear currents (fast gear kept nominal)
    Params on_die(size_t k) const;

    // reads "key value ..." lines (# comments); throws std::runtime_error on a missing or
    // garbled entry
    static Params read(const std::string& path);
};

// Control pins of the analog part.
struct Pins {
    bool en = false, hold = true, pre = false, fast = false;
    bool pfd_rst_n = false, mmd_rst_n = false;
    int band = 0, trim = 4, m = 8;
    bool locked = false;
    int cal = 32;                       // the pump's magnitude code
    bool cal_en = false, cal_clk = false;
};

// What drives the pins: the logic, or a bench.
class Control {
public:
    virtual ~Control() = default;
    virtual void ref_edge(bool rising, bool up, bool dn) = 0;
    virtual void fb_edge(bool rising) = 0;
    virtual Pins pins() const = 0;
    // the pump's calibration comparator, decided at cal_clk's rise and held
    virtual void comparator(bool) {}
};

// hutil_ctrl, Verilated.
class LogicControl : public Control {
public:
    LogicControl();
    ~LogicControl() override;
    void ref_edge(bool rising, bool up, bool dn) override;
    void fb_edge(bool rising) override;
    Pins pins() const override;
    void comparator(bool icmp) override;
    void set_reset(bool rst_n);
    // bus inputs, sampled by the logic at the next REF rising edge
    void bus(int addr, uint16_t wdata, bool we);
    uint16_t rdata() const;

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

// Pins set by a bench; M from hutil_mash11 (Verilated), clocked by FB and reset by mmd_rst_n.
class PinControl : public Control {
public:
    PinControl(int n_int, int frac);
    ~PinControl() override;
    void ref_edge(bool, bool, bool) override {}
    void fb_edge(bool rising) override;
    Pins pins() const override;
    Pins set;                           // every pin but m

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

// The filter over one step h with constant forcing b: x(h) = phi x(0) + gamma b.
struct Discrete {
    std::array<std::array<double, 3>, 3> phi, gamma;
};

// One REF cycle's record.
struct RefRecord {
    double t;                           // REF rising edge
    double vctrl;
    double phase;                       // OUT2 phase (cycles) at the edge
    double charge;                      // pump charge since the previous REF edge
};

class Loop {
public:
    Loop(const Params& params, std::unique_ptr<Control> control);

    // every filter node at v and OUT2's phase at phi (a preset): before the first run only
    void preset(double v, double phi = 0);
    // REF edge k rises at k / f_ref + ref_shift(k / f_ref) (default none)
    std::function<double(double)> ref_shift;
    // called at every REF rising edge after the pump's charge of the past cycle is counted
    std::function<void(const RefRecord&)> on_ref;
    // called at every FB rising edge, and at every OUT2 rising edge
    std::function<void(double)> on_fb, on_out2;
    // f_vco(band, v_ctrl, t) where the oscillator moves with time (default the parameters')
    std::function<double(int, double, double)> vco_curve;

    void run_until(double t);
    void run(double dt) { run_until(t_ + dt); }
    // the logic's bus: a write is taken at the next REF rising edge; a read shows the register
    // addressed at the previous one
    void write_reg(int addr, uint16_t data);
    uint16_t read_reg(int addr);
    void set_reset(bool rst_n);
    // takes the control's pins now (after a bench changed them)
    void update() { apply_pins(); }

    double time() const { return t_; }
    double vctrl() const { return x_[2]; }
    double v_in() const { return x_[0]; }
    double v_c1() const { return x_[1]; }
    double f_vco() const;
    double f_out() const;               // OUT2 now
    double out2_phase() const { return phi2_; }
    // mean OUT2 frequency over the past `window` (from the REF-edge records)
    double f_out_mean(double window) const;
    bool locked() const { return pins_.locked; }
    int band() const { return pins_.band; }
    const Pins& pins() const { return pins_; }
    int divider_unlocks() const { return unlocks_; }
    int sequence_errors() const { return sequence_errors_; }
    // comparator decisions taken within cp_cal_settle of a code change
    int calibration_errors() const { return calibration_errors_; }
    double pump_charge() const { return q_pump_; }
    const std::vector<RefRecord>& records() const { return records_; }
    Control& control() { return *control_; }
    const Params& params() const { return p_; }

    double max_step = 20e-12;

private:
    void step_to(double t1);
    void ref_event(bool rising);
    void fb_event(bool rising);
    void pfd_reset_event();
    void apply_pins();
    void mmd_release();
    double pump_current(double v_in) const;
    double out2_frequency(double vctrl, bool* divider_locked) const;

    const Params p_;
    std::unique_ptr<Control> control_;
    Pins pins_;
    double t_ = 0;
    std::array<double, 3> x_{0, 0, 0};

    // REF
    long ref_k_ = 0;
    double t_ref_rise_ = 0, t_ref_fall_ = 0;
    // PFD
    bool up_ = false, dn_ = false;
    double t_reset_ = 1e99;
    // pump bookkeeping
    double q_pump_ = 0, q_cycle_start_ = 0;
    // bias
    double t_en_ = -1;
    double t_hold_fall_ = -1;
    // oscillator and dividers
    double phi2_ = 0;
    bool divider_locked_ = true;
    int unlocks_ = 0;
    bool mmd_running_ = false;
    double phi_reload_next_ = 0, phi_sample_next_ = 0, phi_reload_ = 0;
    int r1_ = 8, r2_ = 8;
    double t_fb_rise_ = 1e99, t_fb_fall_ = 1e99;
    bool fb_ = false;
    int sequence_errors_ = 0;
    // the pump's calibration
    double t_cal_code_ = -1;
    int calibration_errors_ = 0;
    std::vector<RefRecord> records_;
    std::map<int, Discrete> cache_;
    double cache_step_ = 0;
    // write port
    bool bus_pending_ = false;
};

// Linear loop: closed-loop transfer from the loop's continuous equations,
// G(s) = Icp Kvco/(2N) Z(s)/s with Z the filter's transimpedance from its input to v_ctrl.
struct LinearLoop {
    double icp, kvco_per_2n;            // A, Hz/V of f_vco / (2N)
    double r1, c1, c2, r3, c3;
    double closed_loop_gain(double f) const;  // |G/(1+G)|
    double bandwidth() const;                 // -3 dB
    double peaking_db() const;
};

// Closed-loop response of a locked loop to REF phase modulation: tones at k x f_base, each
// `amplitude` seconds of REF delay; settles for `settle`, then measures over `periods` base
// periods by correlation. Returns |H| at each tone frequency.
struct Response {
    std::vector<double> f, gain;
    double bandwidth() const;           // -3 dB, interpolated in log f
    double peaking_db() const;
};
Response measure_response(Loop& loop, double n, const std::vector<int>& tones, double f_base,
                          double amplitude, double settle, int periods);

}  // namespace hutil
