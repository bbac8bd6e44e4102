// Avequad loop model: loop filter and tuning-path lag, solved exactly between events
#include "filter.hpp"

#include <algorithm>
#include <cmath>

namespace avequad {

double phi1(double x) { return std::abs(x) < 1e-12 ? 1 + 0.5 * x : std::expm1(x) / x; }

FilterSegment::FilterSegment(const FilterValues& f, const FilterState& start, double current,
                             bool preset, double preset_level, double preset_tau)
    : f_(f), start_(start), current_(current) {
    double total = f.c1 + f.c2;
    double tau_rc = f.r * f.c1 * f.c2 / total;

    // Split into the total charge (relative to the preset level) and the node difference
    level_ = preset ? preset_level : 0;
    charge0_ = f.c2 * (start.vctrl - level_) + f.c1 * (start.vc1 - level_);
    rate_charge_ = preset ? 1 / preset_tau : 0;
    beta_ = 1 / tau_rc + rate_charge_;
    diff0_ = start.vctrl - start.vc1;
    diff_inf_ = current / f.c2 / beta_;

    // Charge ramps with the current, or relaxes toward current x tau under the preset
    if (preset) {
        charge_inf_ = current * preset_tau;
        p_ = level_ + (charge_inf_ + f.c1 * diff_inf_) / total;
        q_ = 0;
        a_ = (charge0_ - charge_inf_) / total;
        alpha_ = rate_charge_;
    } else {
        p_ = (charge0_ + f.c1 * diff_inf_) / total;
        q_ = current / total;
        a_ = 0;
        alpha_ = 0;
    }
    b_ = f.c1 * (diff0_ - diff_inf_) / total;
}

FilterState FilterSegment::at(double t) const {
    double charge = rate_charge_ > 0
                        ? charge_inf_ + (charge0_ - charge_inf_) * std::exp(-rate_charge_ * t)
                        : charge0_ + current_ * t;
    double diff = diff_inf_ + (diff0_ - diff_inf_) * std::exp(-beta_ * t);
    double total = f_.c1 + f_.c2;
    FilterState s;
    s.vctrl = level_ + (charge + f_.c1 * diff) / total;
    s.vc1 = level_ + (charge - f_.c2 * diff) / total;
    s.vl = vl(t);
    return s;
}

double FilterSegment::vl(double t) const {
    if (f_.lag <= 0) return p_ + q_ * t + a_ * std::exp(-alpha_ * t) + b_ * std::exp(-beta_ * t);

    // Solve dvl/dt = (vctrl - vl) / lag term by term
    double lag = f_.lag, decay = std::exp(-t / lag);
    double v = p_ + q_ * (t - lag) + (start_.vl - p_ + q_ * lag) * decay;
    return v + lagged_exponential(a_, alpha_, t) + lagged_exponential(b_, beta_, t);
}

double FilterSegment::lagged_exponential(double c, double rate, double t) const {
    // Response of the lag to c e^(-rate t) from zero; the phi1 form stays exact when rate is
    // near 1/lag, and the plain form avoids e^x overflowing when the rates are far apart
    double lag = f_.lag, x = (1 / lag - rate) * t;
    if (c == 0) return 0;
    if (std::abs(x) > 1) return c / (1 - rate * lag) * (std::exp(-rate * t) - std::exp(-t / lag));
    return c * (t / lag) * std::exp(-t / lag) * phi1(x);
}

SlowSegment::SlowSegment(const FilterSegment& seg, bool filtered, double tau_s, double vs0,
                         double dt)
    : seg_(seg), filtered_(filtered), tau_(tau_s) {
    if (!filtered_) return;
    int knots = std::max(1, int(std::ceil(dt / kSlowKnot)));
    step_ = dt / knots;
    vl_.push_back(seg.vl(0));
    vs_.push_back(vs0);
    for (int k = 1; k <= knots; ++k) {
        vl_.push_back(seg.vl(k * step_));
        vs_.push_back(along(vs_.back(), vl_[k - 1], (vl_[k] - vl_[k - 1]) / step_, step_));
    }
}

double SlowSegment::along(double vs0, double vl0, double slope, double t) const {
    // vs(t) = vl(t) - slope tau + (vs0 - vl0 + slope tau) e^(-t / tau)
    return vl0 + slope * t - slope * tau_ + (vs0 - vl0 + slope * tau_) * std::exp(-t / tau_);
}

double SlowSegment::at(double t) const {
    if (!filtered_) return seg_.vl(t);
    size_t k = std::min(size_t(std::max(t, 0.0) / step_), vl_.size() - 2);
    double slope = (vl_[k + 1] - vl_[k]) / step_;
    return along(vs_[k], vl_[k], slope, t - k * step_);
}

}  // namespace avequad
