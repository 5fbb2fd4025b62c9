#include "hutil_model.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <map>
#include <stdexcept>

namespace hutil {

// ---------------------------------------------------------------- curves
static size_t segment(const std::vector<double>& x, double v) {
    if (x.size() < 2) throw std::runtime_error("a curve needs two or more points");
    size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    return std::clamp<size_t>(k, 1, x.size() - 1) - 1;
}

double Curve::at(double v) const {
    size_t k = segment(x, v);
    return y[k] + (y[k + 1] - y[k]) * (v - x[k]) / (x[k + 1] - x[k]);
}

double Curve::slope(double v) const {
    size_t k = segment(x, v);
    return (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
}

double Params::f_vco(int band, double v) const {
    if (vco.at(band).x.empty())
        throw std::runtime_error("band " + std::to_string(band) + " has no tuning curve");
    return std::max(0.0, vco[band].at(v));
}

double Params::kvco(int band, double v) const { return vco.at(band).slope(v); }

double Params::ilfd_ratio_at(int band, double v) const {
    if (ilfd_bands.empty()) return 1.0;
    // nearest bands either side, linear in the code between them
    size_t k = 0;
    while (k + 1 < ilfd_bands.size() && ilfd_bands[k + 1] <= band) ++k;
    if (band <= ilfd_bands.front() || k + 1 == ilfd_bands.size()) return ilfd_ratio[k].at(v);
    double a = ilfd_ratio[k].at(v), b = ilfd_ratio[k + 1].at(v);
    return a + (b - a) * (band - ilfd_bands[k]) / double(ilfd_bands[k + 1] - ilfd_bands[k]);
}

// ---------------------------------------------------------------- matrix exponential
using Mat = std::array<std::array<double, 6>, 6>;

// exp(M h) of a 6x6 matrix by scaling and squaring of its Taylor series
static Mat expm(const Mat& m, double h) {
    double norm = 0;
    for (auto& r : m)
        for (double v : r) norm = std::max(norm, std::abs(v) * h);
    int squarings = std::max(0, int(std::ceil(std::log2(norm + 1e-300))) + 1);
    double s = h / std::ldexp(1.0, squarings);
    Mat a{}, term{}, sum{};
    for (int i = 0; i < 6; ++i)
        for (int j = 0; j < 6; ++j) a[i][j] = m[i][j] * s;
    for (int i = 0; i < 6; ++i) term[i][i] = sum[i][i] = 1;
    for (int k = 1; k <= 14; ++k) {
        Mat next{};
        for (int i = 0; i < 6; ++i)
            for (int j = 0; j < 6; ++j) {
                double v = 0;
                for (int l = 0; l < 6; ++l) v += term[i][l] * a[l][j];
                next[i][j] = v / k;
            }
        term = next;
        for (int i = 0; i < 6; ++i)
            for (int j = 0; j < 6; ++j) sum[i][j] += term[i][j];
    }
    for (int q = 0; q < squarings; ++q) {
        Mat sq{};
        for (int i = 0; i < 6; ++i)
            for (int j = 0; j < 6; ++j) {
                double v = 0;
                for (int l = 0; l < 6; ++l) v += sum[i][l] * sum[l][j];
                sq[i][j] = v;
            }
        sum = sq;
    }
    return sum;
}

// Discrete from exp([[A, I], [0, 0]] h).

static Discrete discretise(const std::array<std::array<double, 3>, 3>& a, double h) {
    Mat m{};
    for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j) m[i][j] = a[i][j];
        m[i][3 + i] = 1;
    }
    Mat e = expm(m, h);
    Discrete d;
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) {
            d.phi[i][j] = e[i][j];
            d.gamma[i][j] = e[i][3 + j];
        }
    return d;
}

// ---------------------------------------------------------------- loop
Loop::Loop(const Params& params, std::unique_ptr<Control> control)
    : p_(params), control_(std::move(control)) {
    pins_ = Pins{};
    pins_.en = pins_.pfd_rst_n = pins_.mmd_rst_n = false;
    apply_pins();
    t_ref_rise_ = -1;
    t_ref_fall_ = 1e99;
}

void Loop::preset(double v, double phi) {
    x_ = {v, v, v};
    phi2_ = phi;
}

double Loop::pump_current(double v) const {
    if (!pins_.en || pins_.hold) return 0;
    double i = p_.cp_off.at(v), scale = p_.cp_scale(pins_.cal);
    if (up_) i += scale * p_.icp_up(pins_.fast, pins_.trim).at(v);
    if (dn_) i -= scale * p_.icp_dn(pins_.fast, pins_.trim).at(v);
    return i;
}

double Loop::out2_frequency(double vctrl, bool* divider_locked) const {
    if (!pins_.en) {
        *divider_locked = true;
        return 0;
    }
    double half = (vco_curve ? vco_curve(pins_.band, vctrl, t_) : p_.f_vco(pins_.band, vctrl)) / 2;
    double free = half * p_.ilfd_ratio_at(pins_.band, vctrl);
    double off = half / free - 1;                  // injection off the free-running frequency
    *divider_locked = off >= p_.ilfd_lock_low && off <= p_.ilfd_lock_high;
    return *divider_locked ? half : free;
}

double Loop::f_vco() const {
    if (!pins_.en) return 0;
    return vco_curve ? vco_curve(pins_.band, x_[2], t_) : p_.f_vco(pins_.band, x_[2]);
}

double Loop::f_out() const {
    bool lk;
    return out2_frequency(x_[2], &lk);
}

double Loop::f_out_mean(double window) const {
    if (records_.empty()) return 0;
    const RefRecord& last = records_.back();
    auto it = std::lower_bound(records_.begin(), records_.end(), last.t - window * (1 + 1e-9),
                               [](const RefRecord& r, double t) { return r.t < t; });
    if (it == records_.end() || last.t - it->t < 0.5 * window) return 0;
    return (last.phase - it->phase) / (last.t - it->t);
}

void Loop::apply_pins() {
    Pins old = pins_;
    pins_ = control_->pins();
    if (pins_.en && !old.en) t_en_ = t_;
    if (!pins_.en) t_en_ = -1;
    if (!pins_.hold && old.hold) t_hold_fall_ = t_;
    if (!pins_.pfd_rst_n) {
        up_ = dn_ = false;
        t_reset_ = 1e99;
    } else if (!old.pfd_rst_n) {
        // the pump must have settled before the PFD is released
        bool en_ok = t_en_ >= 0 && t_ - t_en_ >= p_.cp_settle_en;
        bool hold_ok = t_hold_fall_ < 0 || t_ - t_hold_fall_ >= p_.cp_settle_hold;
        if (!en_ok || !hold_ok) ++sequence_errors_;
    }
    if (pins_.cal != old.cal || (pins_.cal_en && !old.cal_en)) t_cal_code_ = t_;
    if (pins_.cal_clk && !old.cal_clk && pins_.cal_en && pins_.hold && pins_.en) {
        // the pump's current at the unit trim, through the calibration resistor, against target
        if (t_ - t_cal_code_ < p_.cp_cal_settle) ++calibration_errors_;
        control_->comparator(p_.cp_scale(pins_.cal) > 1 + p_.cp_cal_offset);
    }
    if (pins_.mmd_rst_n && !old.mmd_rst_n) mmd_release();
    if (!pins_.mmd_rst_n) {
        mmd_running_ = false;
        t_fb_rise_ = 1e99;
        if (fb_) t_fb_fall_ = t_;
    }
}

void Loop::mmd_release() {
    mmd_running_ = true;
    r1_ = r2_ = p_.mmd_reset_loads_pins ? pins_.m : 8;
    phi_reload_ = std::floor(phi2_) + p_.mmd_sync;
    phi_reload_next_ = phi_reload_ + r2_;
    phi_sample_next_ = 1e300;
}

void Loop::ref_event(bool rising) {
    double period = 1 / p_.f_ref;
    if (rising) {
        if (pins_.pfd_rst_n) {
            up_ = true;
            if (up_ && dn_ && t_reset_ > 1e98) t_reset_ = t_ + p_.t_rst;
        }
        control_->ref_edge(true, up_, dn_);
        if (bus_pending_) {
            // the write was sampled on this edge
            static_cast<LogicControl&>(*control_).bus(0, 0, false);
            bus_pending_ = false;
        }
        apply_pins();
        RefRecord r{t_, x_[2], phi2_, q_pump_ - q_cycle_start_};
        q_cycle_start_ = q_pump_;
        records_.push_back(r);
        if (on_ref) on_ref(r);
        t_ref_fall_ = t_ + period / 2;
        ++ref_k_;
        double nominal = ref_k_ * period;
        t_ref_rise_ = nominal + (ref_shift ? ref_shift(nominal) : 0);
    } else {
        control_->ref_edge(false, up_, dn_);
        apply_pins();
        t_ref_fall_ = 1e99;
    }
}

void Loop::fb_event(bool rising) {
    fb_ = rising;
    if (rising) {
        t_fb_rise_ = 1e99;
        if (pins_.pfd_rst_n) {
            dn_ = true;
            if (up_ && dn_ && t_reset_ > 1e98) t_reset_ = t_ + p_.t_rst;
        }
        if (on_fb) on_fb(t_);
    } else {
        t_fb_fall_ = 1e99;
    }
    control_->fb_edge(rising);
    apply_pins();
}

void Loop::pfd_reset_event() {
    up_ = dn_ = false;
    t_reset_ = 1e99;
    if (pins_.en && !pins_.hold) {
        x_[0] += p_.q_sw / p_.c2;
        q_pump_ += p_.q_sw;
    }
}

void Loop::step_to(double t1) {
    double h = t1 - t_;
    if (h <= 0) return;
    const Pins& s = pins_;

    // filter: conductances of this state
    double r1 = s.fast ? p_.r1b + 1 / (1 / p_.r1a + 1 / p_.r_fast) : p_.r1a + p_.r1b;
    if (s.pre) r1 = 1 / (1 / r1 + 1 / p_.r_pre1);
    double r3 = s.pre ? 1 / (1 / p_.r3 + 1 / p_.r_pre3) : p_.r3;
    double g1 = 1 / r1, g3 = 1 / r3, gh = 0;
    double i_pump = pump_current(x_[0]);
    double i = i_pump;
    double vh = 0;
    bool holding = s.hold && s.en && t_en_ >= 0;
    if (holding && !p_.has_hold) throw std::runtime_error("the run holds, but hold was not characterised");
    if (holding) {
        vh = p_.vmid_after_en.at(t_ - t_en_) + p_.hold_offset;
        double ih = (vh - x_[0]) / p_.hold_r;
        if (std::abs(ih) > p_.hold_i)
            i += std::copysign(p_.hold_i, ih);
        else
            gh = 1 / p_.hold_r;
    }
    // C2 dv_in/dt = i - g1 (v_in - v_1) - g3 (v_in - v_ctrl) + gh (vh - v_in)
    // C1 dv_1/dt = g1 (v_in - v_1),  C3 dv_ctrl/dt = g3 (v_in - v_ctrl)
    std::array<std::array<double, 3>, 3> a{};
    a[0][0] = -(g1 + g3 + gh) / p_.c2;
    a[0][1] = g1 / p_.c2;
    a[0][2] = g3 / p_.c2;
    a[1][0] = g1 / p_.c1;
    a[1][1] = -g1 / p_.c1;
    a[2][0] = g3 / p_.c3;
    a[2][2] = -g3 / p_.c3;
    std::array<double, 3> b{(i + gh * vh) / p_.c2, 0, 0};

    // exact step, cached for the full step in each switch state
    bool full = std::abs(h - max_step) < 1e-18;
    int key = s.pre | s.fast << 1 | (gh > 0) << 2;
    if (cache_step_ != max_step) {
        cache_.clear();
        cache_step_ = max_step;
    }
    const Discrete* d;
    Discrete partial;
    if (full) {
        auto it = cache_.find(key);
        if (it == cache_.end()) it = cache_.emplace(key, discretise(a, max_step)).first;
        d = &it->second;
    } else {
        partial = discretise(a, h);
        d = &partial;
    }
    std::array<double, 3> y{};
    for (int r = 0; r < 3; ++r) {
        double v = 0;
        for (int c = 0; c < 3; ++c) v += d->phi[r][c] * x_[c] + d->gamma[r][c] * b[c];
        y[r] = v;
    }
    q_pump_ += i_pump * h;

    // OUT2 phase by the trapezoid rule
    bool lock0, lock1;
    double f0 = out2_frequency(x_[2], &lock0);
    double f1 = out2_frequency(y[2], &lock1);
    double phi0 = phi2_;
    double phi1 = phi2_ + 0.5 * (f0 + f1) * h;
    if (divider_locked_ && !lock1) ++unlocks_;
    divider_locked_ = lock1;

    // the MMD's sampling and reload edges inside the step
    auto cross = [&](double target) { return t_ + h * (target - phi0) / (phi1 - phi0); };
    if (on_out2)
        for (double k = std::floor(phi0) + 1; k <= phi1; k += 1) on_out2(cross(k));
    if (mmd_running_) {
        while (phi1 >= phi_sample_next_ && phi_sample_next_ < phi_reload_next_) {
            r1_ = pins_.m;
            phi_sample_next_ = 1e300;
        }
        if (phi1 >= phi_reload_next_ - 1e-9) {
            double tc = cross(phi_reload_next_);
            double f_now = std::max(f1, 1.0);
            t_fb_rise_ = tc + p_.mmd_delay;
            t_fb_fall_ = tc + 1 / f_now + p_.mmd_delay;
            phi_reload_ = phi_reload_next_;
            r2_ = r1_;
            phi_reload_next_ = phi_reload_ + r2_;
            phi_sample_next_ = phi_reload_ + p_.mmd_sample;
            if (phi1 >= phi_sample_next_) {     // the sample lies inside this step too
                r1_ = pins_.m;
                phi_sample_next_ = 1e300;
            }
        }
    }
    x_ = y;
    phi2_ = phi1;
    t_ = t1;
}

void Loop::run_until(double t_end) {
    const double eps = 1e-16;
    if (t_ref_rise_ < 0) t_ref_rise_ = ref_shift ? ref_shift(0) : 0;
    while (t_ < t_end - eps) {
        double t_next = std::min({t_end, t_ref_rise_, t_ref_fall_, t_reset_, t_fb_rise_,
                                  t_fb_fall_, t_ + max_step});
        // land on the MMD's next edge of interest
        bool lk;
        double f = out2_frequency(x_[2], &lk);
        if (mmd_running_ && f > 0) {
            double target = std::min(phi_reload_next_, phi_sample_next_);
            double tp = t_ + std::max(0.0, target - phi2_) / f;
            if (tp > t_ + eps && tp < t_next) t_next = tp;
        }
        if (t_next <= t_ + eps) t_next = t_ + eps;
        step_to(t_next);
        // events due now, REF first
        for (int guard = 0; guard < 8; ++guard) {
            if (t_ref_rise_ <= t_ + eps) ref_event(true);
            else if (t_ref_fall_ <= t_ + eps) ref_event(false);
            else if (t_fb_rise_ <= t_ + eps) fb_event(true);
            else if (t_fb_fall_ <= t_ + eps) fb_event(false);
            else if (t_reset_ <= t_ + eps) pfd_reset_event();
            else break;
        }
    }
}

void Loop::write_reg(int addr, uint16_t data) {
    auto& logic = dynamic_cast<LogicControl&>(*control_);
    logic.bus(addr, data, true);
    bus_pending_ = true;
    double t_edge = t_ref_rise_;
    run_until(t_edge + 1e-12);
}

uint16_t Loop::read_reg(int addr) {
    auto& logic = dynamic_cast<LogicControl&>(*control_);
    logic.bus(addr, 0, false);
    for (int k = 0; k < 2; ++k) run_until(t_ref_rise_ + 1e-12);
    return logic.rdata();
}

void Loop::set_reset(bool rst_n) {
    dynamic_cast<LogicControl&>(*control_).set_reset(rst_n);
    apply_pins();
}

// ---------------------------------------------------------------- linear loop
double LinearLoop::closed_loop_gain(double f) const {
    std::complex<double> s(0, 2 * M_PI * f);
    auto zin = 1.0 / (s * c2 + 1.0 / (r1 + 1.0 / (s * c1)) + 1.0 / (r3 + 1.0 / (s * c3)));
    auto z = zin / (1.0 + s * r3 * c3);
    auto g = icp * kvco_per_2n * z / s;
    return std::abs(g / (1.0 + g));
}

double LinearLoop::bandwidth() const {
    // last crossing of 1/sqrt(2), searched on a fine log grid, then bisected
    double lo = 1e4, hi = 1e9, prev = lo;
    for (double f = lo; f <= hi; f *= 1.002) {
        if (closed_loop_gain(prev) >= M_SQRT1_2 && closed_loop_gain(f) < M_SQRT1_2) {
            double a = prev, b = f;
            for (int k = 0; k < 60; ++k) {
                double m = std::sqrt(a * b);
                (closed_loop_gain(m) >= M_SQRT1_2 ? a : b) = m;
            }
            return std::sqrt(a * b);
        }
        prev = f;
    }
    throw std::runtime_error("no -3 dB point between 10 kHz and 1 GHz");
}

double LinearLoop::peaking_db() const {
    double best = 0;
    for (double f = 1e4; f <= 1e9; f *= 1.001) best = std::max(best, closed_loop_gain(f));
    return 20 * std::log10(best);
}

// ---------------------------------------------------------------- response to REF modulation
double Response::bandwidth() const {
    for (size_t k = f.size(); k-- > 1;) {
        if (gain[k - 1] >= M_SQRT1_2 && gain[k] < M_SQRT1_2) {
            double a = std::log(f[k - 1]), b = std::log(f[k]);
            double u = (gain[k - 1] - M_SQRT1_2) / (gain[k - 1] - gain[k]);
            return std::exp(a + u * (b - a));
        }
    }
    throw std::runtime_error("the response does not cross -3 dB inside the tones");
}

double Response::peaking_db() const {
    double best = 0;
    for (double g : gain) best = std::max(best, g);
    return 20 * std::log10(best);
}

Response measure_response(Loop& loop, double n, const std::vector<int>& tones, double f_base,
                          double amplitude, double settle, int periods) {
    const double t0 = loop.time();
    // tone phases spread so that their sum stays near sqrt(count) x amplitude
    std::vector<double> phase(tones.size());
    for (size_t k = 0; k < tones.size(); ++k) phase[k] = M_PI * k * k / tones.size();
    auto shift = [&](double t) {
        if (t < t0) return 0.0;
        double s = 0;
        for (size_t k = 0; k < tones.size(); ++k)
            s += amplitude * std::sin(2 * M_PI * tones[k] * f_base * (t - t0) + phase[k]);
        return s;
    };
    loop.ref_shift = shift;
    const double t_from = t0 + settle, t_to = t_from + periods / f_base;
    const double f_ref = loop.params().f_ref;
    std::vector<std::complex<double>> sum(tones.size());
    long samples = 0;
    auto old = loop.on_ref;
    loop.on_ref = [&](const RefRecord& r) {
        if (old) old(r);
        double nominal = std::round(r.t * f_ref) / f_ref;
        if (nominal < t_from - 1e-12 || nominal >= t_to - 1e-12) return;
        // output phase as a time advance against the ideal N x f_ref; the record's phase is
        // read at the modulated edge, r.t, which moves the clock back by the REF delay
        double theta = r.phase / (n * f_ref) - r.t;
        for (size_t k = 0; k < tones.size(); ++k)
            sum[k] += theta * std::exp(std::complex<double>(0, -(2 * M_PI * tones[k] * f_base *
                                                                 (nominal - t0) + phase[k])));
        ++samples;
    };
    loop.run_until(t_to + 2 / f_ref);
    loop.on_ref = old;
    loop.ref_shift = nullptr;
    Response out;
    for (size_t k = 0; k < tones.size(); ++k) {
        // a REF delay of the tone's amplitude delays the output by |H| of it
        out.f.push_back(tones[k] * f_base);
        out.gain.push_back(std::abs(2.0 * sum[k] / double(samples)) / amplitude);
    }
    return out;
}

}  // namespace hutil
