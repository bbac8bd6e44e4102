// Avequad loop model: loop filter and tuning-path lag, solved exactly between events
#pragma once

#include <vector>

namespace avequad {

// The pump drives vctrl, which carries C2 and the v2i's capacitance; R leads to vc1 on C1. The
// tuning path lags vctrl: dvl/dt = (vctrl - vl) / lag. While the preset is on, both capacitor
// nodes relax to the preset level with the preset's own time constant.
struct FilterState {
    double vctrl = 0, vc1 = 0, vl = 0;
};

struct FilterValues {
    double r = 0, c1 = 0, c2 = 0, lag = 0;  // c2 includes the v2i's capacitance
};

// One interval with a constant pump current: vctrl(t) = p + q t + a e^(-alpha t) + b e^(-beta t)
class FilterSegment {
public:
    FilterSegment(const FilterValues& f, const FilterState& start, double current,
                  bool preset, double preset_level, double preset_tau);

    FilterState at(double t) const;
    double vl(double t) const;

private:
    double lagged_exponential(double c, double rate, double t) const;

    FilterValues f_;
    FilterState start_;
    double p_ = 0, q_ = 0, a_ = 0, alpha_ = 0, b_ = 0, beta_ = 0;
    double level_ = 0, charge_inf_ = 0, charge0_ = 0, rate_charge_ = 0;
    double diff_inf_ = 0, diff0_ = 0, current_ = 0;
};

// The tuning path's slow line over one filter interval. While lock is high it low-passes the
// lagged vctrl, dvs/dt = (vl - vs) / tau_s, solved exactly for vl taken as straight lines
// between its values at knots at most kSlowKnot apart. While lock is low its bypass holds it
// on vl.
constexpr double kSlowKnot = 0.5e-9;

class SlowSegment {
public:
    SlowSegment(const FilterSegment& seg, bool filtered, double tau_s, double vs0, double dt);

    double at(double t) const;

private:
    // From vs0 at the start of a straight line of vl, t into it
    double along(double vs0, double vl0, double slope, double t) const;

    const FilterSegment& seg_;
    bool filtered_;
    double tau_, step_ = 0;
    std::vector<double> vl_, vs_;   // at the knots
};

// (e^x - 1) / x, exact near zero
double phi1(double x);

}  // namespace avequad
