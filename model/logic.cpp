#include "Vhutil_ctrl.h"
#include "Vhutil_mash11.h"
#include "hutil_model.h"
#include "verilated.h"

namespace hutil {

// ---------------------------------------------------------------- hutil_ctrl
struct LogicControl::Impl {
    VerilatedContext context;
    Vhutil_ctrl top{&context};
};

LogicControl::LogicControl() : impl_(std::make_unique<Impl>()) {
    auto& t = impl_->top;
    t.ref_clk = 0;
    t.fb_clk = 0;
    t.rst_n = 0;
    t.reg_we = 0;
    t.reg_addr = 0;
    t.reg_wdata = 0;
    t.pfd_up = 0;
    t.pfd_dn = 0;
    t.icmp = 0;
    t.eval();
}

LogicControl::~LogicControl() { impl_->top.final(); }

void LogicControl::ref_edge(bool rising, bool up, bool dn) {
    auto& t = impl_->top;
    t.pfd_up = up;
    t.pfd_dn = dn;
    t.ref_clk = rising;
    t.eval();
}

void LogicControl::fb_edge(bool rising) {
    impl_->top.fb_clk = rising;
    impl_->top.eval();
}

void LogicControl::comparator(bool icmp) {
    impl_->top.icmp = icmp;
    impl_->top.eval();
}

void LogicControl::set_reset(bool rst_n) {
    impl_->top.rst_n = rst_n;
    impl_->top.eval();
}

void LogicControl::bus(int addr, uint16_t wdata, bool we) {
    auto& t = impl_->top;
    t.reg_addr = addr;
    t.reg_wdata = wdata;
    t.reg_we = we;
    t.eval();
}

uint16_t LogicControl::rdata() const { return impl_->top.reg_rdata; }

Pins LogicControl::pins() const {
    const auto& t = impl_->top;
    Pins p;
    p.en = t.en;
    p.hold = t.hold;
    p.pre = t.pre;
    p.fast = t.fast;
    p.pfd_rst_n = t.pfd_rst_n;
    p.mmd_rst_n = t.mmd_rst_n;
    p.band = t.band;
    p.trim = t.icp_trim;
    p.m = t.m;
    p.locked = t.locked;
    p.cal = t.icp_cal;
    p.cal_en = t.cal_en;
    p.cal_clk = t.cal_clk;
    return p;
}

// ---------------------------------------------------------------- pins with hutil_mash11
struct PinControl::Impl {
    VerilatedContext context;
    Vhutil_mash11 mash{&context};
};

PinControl::PinControl(int n_int, int frac) : impl_(std::make_unique<Impl>()) {
    auto& m = impl_->mash;
    m.fb_clk = 0;
    m.rst_n = 0;
    m.n_int = n_int;
    m.frac = frac;
    m.eval();
}

PinControl::~PinControl() { impl_->mash.final(); }

void PinControl::fb_edge(bool rising) {
    auto& m = impl_->mash;
    m.rst_n = set.mmd_rst_n;
    m.fb_clk = rising;
    m.eval();
}

Pins PinControl::pins() const {
    auto& m = impl_->mash;
    m.rst_n = set.mmd_rst_n;
    m.eval();
    Pins p = set;
    p.m = m.m;
    return p;
}

}  // namespace hutil
