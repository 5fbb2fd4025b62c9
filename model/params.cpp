#include "hutil_model.h"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace hutil {

namespace {

using Entries = std::map<std::string, std::vector<double>>;

Entries parse(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    Entries e;
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.resize(hash);
        std::istringstream s(line);
        std::string key;
        if (!(s >> key)) continue;
        std::vector<double> v;
        std::string word;
        while (s >> word) {
            size_t used = 0;
            double x;
            try {
                x = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(x))
                throw std::runtime_error(path + ":" + std::to_string(n) + ": '" + word +
                                         "' is not a number");
            v.push_back(x);
        }
        if (v.empty()) throw std::runtime_error(path + ":" + std::to_string(n) + ": " + key +
                                                " has no value");
        if (!e.emplace(key, v).second)
            throw std::runtime_error(path + ": " + key + " given twice");
    }
    return e;
}

const std::vector<double>& get(const Entries& e, const std::string& key, size_t count = 0) {
    auto it = e.find(key);
    if (it == e.end()) throw std::runtime_error("parameter " + key + " is missing");
    if (count && it->second.size() != count)
        throw std::runtime_error("parameter " + key + " has " + std::to_string(it->second.size()) +
                                 " values, " + std::to_string(count) + " expected");
    return it->second;
}

double scalar(const Entries& e, const std::string& key) { return get(e, key, 1)[0]; }

Curve curve(const Entries& e, const std::vector<double>& x, const std::string& key) {
    Curve c{x, get(e, key, x.size())};
    for (size_t k = 1; k < x.size(); ++k)
        if (!(x[k] > x[k - 1])) throw std::runtime_error("the points of " + key + " do not rise");
    return c;
}

}  // namespace

Params Params::read(const std::string& path) {
    Entries e = parse(path);
    Params p;
    p.f_ref = scalar(e, "f_ref");
    p.vdd = scalar(e, "vdd");
    p.t_rst = scalar(e, "t_rst");
    p.q_sw = scalar(e, "q_sw");
    const auto& cp_v = get(e, "cp_v");
    for (int gear = 0; gear < 2; ++gear)
        for (int code = 0; code < 8; ++code) {
            std::string g = gear ? "fast_" : "normal_";
            p.cp_up[gear][code] = curve(e, cp_v, "cp_up_" + g + std::to_string(code));
            p.cp_dn[gear][code] = curve(e, cp_v, "cp_dn_" + g + std::to_string(code));
        }
    p.cp_off = curve(e, cp_v, "cp_off");
    // hold and precharge: a file for runs that never hold may leave them out
    p.has_hold = e.count("vmid_t");
    if (p.has_hold) {
        p.vmid_after_en = curve(e, get(e, "vmid_t"), "vmid_v");
        p.hold_offset = scalar(e, "hold_offset");
        p.hold_r = scalar(e, "hold_r");
        p.hold_i = scalar(e, "hold_i");
        p.cp_settle_en = scalar(e, "cp_settle_en");
        p.cp_settle_hold = scalar(e, "cp_settle_hold");
    }
    // the pump's magnitude code: a file from before the code leaves these out
    if (e.count("cp_die_gain")) p.cp_die_gain = scalar(e, "cp_die_gain");
    if (e.count("cp_cal_step")) p.cp_cal_step = scalar(e, "cp_cal_step");
    if (e.count("cp_cal_nominal")) p.cp_cal_nominal = int(scalar(e, "cp_cal_nominal"));
    if (e.count("cp_cal_offset")) p.cp_cal_offset = scalar(e, "cp_cal_offset");
    if (e.count("cp_cal_settle")) p.cp_cal_settle = scalar(e, "cp_cal_settle");
    p.r1a = scalar(e, "r1a");
    p.r1b = scalar(e, "r1b");
    p.c1 = scalar(e, "c1");
    p.c2 = scalar(e, "c2");
    p.r3 = scalar(e, "r3");
    p.c3 = scalar(e, "c3");
    p.r_fast = scalar(e, "r_fast");
    p.r_pre1 = scalar(e, "r_pre1");
    p.r_pre3 = scalar(e, "r_pre3");
    // every band, or (for a run on one band) some
    const auto& vco_v = get(e, "vco_v");
    int bands = 0;
    for (int b = 0; b < 32; ++b)
        if (e.count("vco_band_" + std::to_string(b))) {
            p.vco[b] = curve(e, vco_v, "vco_band_" + std::to_string(b));
            ++bands;
        }
    if (!bands) throw std::runtime_error("no vco_band_ entry");
    if (e.count("vco_at_vdd")) {
        p.vco_at_vdd = get(e, "vco_at_vdd");
        p.vco_at_temp = get(e, "vco_at_temp", p.vco_at_vdd.size());
        for (size_t k = 0; k < p.vco_at_vdd.size(); ++k) {
            std::array<Curve, 32> table;
            for (int b = 0; b < 32; ++b)
                table[b] = curve(e, vco_v, "vco_at_" + std::to_string(k) + "_band_" + std::to_string(b));
            p.vco_at.push_back(table);
        }
    }
    const auto& ilfd_v = get(e, "ilfd_v");
    for (double b : get(e, "ilfd_bands")) {
        if (b != std::floor(b) || b < 0 || b > 31 ||
            (!p.ilfd_bands.empty() && b <= p.ilfd_bands.back()))
            throw std::runtime_error("ilfd_bands must be rising band codes");
        p.ilfd_bands.push_back(int(b));
        p.ilfd_ratio.push_back(curve(e, ilfd_v, "ilfd_ratio_" + std::to_string(int(b))));
    }
    if (e.count("pump_dies")) {
        for (double s : get(e, "pump_dies")) {
            if (s != std::floor(s) || s < 1) throw std::runtime_error("pump_dies must be seed numbers");
            std::string die = "pump_die_" + std::to_string(int(s));
            Params::PumpDie d{int(s), {}, {}};
            const auto& v = get(e, die + "_v");
            for (int code = 0; code < 8; ++code) {
                d.up[code] = curve(e, v, die + "_up_" + std::to_string(code));
                d.dn[code] = curve(e, v, die + "_dn_" + std::to_string(code));
                for (const Curve* c : {&d.up[code], &d.dn[code]})
                    for (double i : c->y)
                        if (!(i > 0)) throw std::runtime_error(die + ": a current is not positive");
            }
            p.pump_dies.push_back(d);
        }
    }
    p.ilfd_lock_low = scalar(e, "ilfd_lock_low");
    p.ilfd_lock_high = scalar(e, "ilfd_lock_high");
    p.mmd_delay = scalar(e, "mmd_delay");
    p.mmd_sync = int(scalar(e, "mmd_sync"));
    p.mmd_sample = int(scalar(e, "mmd_sample"));
    p.mmd_reset_loads_pins = scalar(e, "mmd_reset_loads_pins") != 0;
    for (double v : {p.f_ref, p.vdd, p.hold_r, p.hold_i, p.r1a, p.r1b, p.c1, p.c2, p.r3, p.c3,
                     p.r_fast, p.r_pre1, p.r_pre3})
        if (!(v > 0)) throw std::runtime_error("a parameter that must be positive is not");
    if (p.mmd_sample < 1 || p.mmd_sync < 0) throw std::runtime_error("mmd_sync or mmd_sample out of range");
    if (!(p.cp_die_gain > 0) || !(p.cp_cal_step > 0) || p.cp_cal_nominal < 0 || p.cp_cal_nominal > 63 ||
        p.cp_cal_settle < 0 || p.cp_scale(0) < 0)
        throw std::runtime_error("the pump's code parameters out of range");
    return p;
}

Params Params::on_die(size_t k) const {
    Params q = *this;
    const PumpDie& d = pump_dies.at(k);
    q.cp_up[0] = d.up;
    q.cp_dn[0] = d.dn;
    return q;
}

}  // namespace hutil
