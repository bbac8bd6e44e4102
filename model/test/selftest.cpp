// Loop model self-test: filter, curves, edge pairing and divider timing against known answers
#include <cmath>
#include <cstdio>
#include <functional>
#include <vector>

#include "controller.hpp"
#include "curves.hpp"
#include "filter.hpp"
#include "linear.hpp"
#include "loop.hpp"
#include "runs.hpp"

using namespace avequad;

namespace {

int failures = 0;

void check(bool ok, const char* what, double got, double want) {
    std::printf("[selftest] %-58s got %.9g want %.9g %s\n", what, got, want, ok ? "ok" : "FAILED");
    if (!ok) ++failures;
}

void close(double got, double want, double tol, const char* what) {
    check(std::abs(got - want) <= tol, what, got, want);
}

// Reference solution: RK4 with small steps on the same equations
FilterState integrate(const FilterValues& f, FilterState x, double current, bool preset,
                      double level, double tau, double t_end, double* phase = nullptr,
                      const std::function<double(double)>& freq = {}) {
    int steps = 200000;
    double h = t_end / steps;
    auto derivative = [&](const std::vector<double>& s) {
        double g = preset ? 1 / tau : 0;
        double d2 = (current - (s[0] - s[1]) / f.r) / f.c2 - g * (s[0] - level);
        double d1 = (s[0] - s[1]) / f.r / f.c1 - g * (s[1] - level);
        double dl = (s[0] - s[2]) / f.lag;
        return std::vector<double>{d2, d1, dl, freq ? freq(s[2]) : 0};
    };
    std::vector<double> s{x.vctrl, x.vc1, x.vl, 0};
    for (int k = 0; k < steps; ++k) {
        auto k1 = derivative(s);
        std::vector<double> t(4);
        for (int i = 0; i < 4; ++i) t[i] = s[i] + 0.5 * h * k1[i];
        auto k2 = derivative(t);
        for (int i = 0; i < 4; ++i) t[i] = s[i] + 0.5 * h * k2[i];
        auto k3 = derivative(t);
        for (int i = 0; i < 4; ++i) t[i] = s[i] + h * k3[i];
        auto k4 = derivative(t);
        for (int i = 0; i < 4; ++i) s[i] += h / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
    }
    if (phase) *phase = s[3];
    return {s[0], s[1], s[2]};
}

void filter_cases() {
    FilterValues f{8e3, 25e-12, 0.74e-12, 2e-9};
    FilterState start{0.7, 0.9, 0.8};
    struct Case {
        const char* name;
        double current, lag;
        bool preset;
    };
    double tau_rc = f.r * f.c1 * f.c2 / (f.c1 + f.c2);
    Case cases[] = {
        {"pump up, no preset", 100e-6, 2e-9, false},
        {"pump down, no preset", -80e-6, 2e-9, false},
        {"pump down under the preset", -50e-6, 2e-9, true},
        {"lag equal to the R-C2 time constant", 100e-6, tau_rc, false},
        {"lag far below the R-C2 time constant", 100e-6, 2e-12, false},
    };
    for (const Case& c : cases) {
        FilterValues fc = f;
        fc.lag = c.lag;
        FilterSegment seg(fc, start, c.current, c.preset, 0.9, 0.15e-6);
        FilterState want = integrate(fc, start, c.current, c.preset, 0.9, 0.15e-6, 7e-9);
        FilterState got = seg.at(7e-9);
        char name[96];
        std::snprintf(name, sizeof name, "filter, %s: vctrl", c.name);
        close(got.vctrl, want.vctrl, 1e-9, name);
        std::snprintf(name, sizeof name, "filter, %s: vc1", c.name);
        close(got.vc1, want.vc1, 1e-9, name);
        std::snprintf(name, sizeof name, "filter, %s: vl", c.name);
        close(got.vl, want.vl, 1e-9, name);
    }

    // Total charge rises by exactly I t without the preset
    FilterSegment seg(f, start, 100e-6, false, 0, 1);
    FilterState s = seg.at(5e-9);
    double charge = f.c2 * (s.vctrl - start.vctrl) + f.c1 * (s.vc1 - start.vc1);
    close(charge, 100e-6 * 5e-9, 1e-20, "filter: charge added by 100 uA over 5 ns");
}

void curve_cases() {
    MonotoneCurve line({0, 0.45, 0.9, 1.35, 1.8}, {600e6, 712.5e6, 825e6, 937.5e6, 1050e6});
    close(line(0.7), 775e6, 1e-3, "straight curve: value at 0.7 V");
    close(line.slope(1.1), 250e6, 1e-3, "straight curve: slope at 1.1 V");
    close(line.inverse(800e6), 0.8, 1e-12, "straight curve: inverse of 800 MHz");
    close(line(2.5), 1050e6, 0, "curve held at its end above the points");

    // Concave measured shape: monotone between the points and through them
    MonotoneCurve bend({0, 0.45, 0.9, 1.35, 1.8}, {300e6, 600e6, 700e6, 720e6, 725e6});
    double worst = 1e30;
    for (int k = 1; k <= 1800; ++k) worst = std::min(worst, bend(k * 1e-3) - bend((k - 1) * 1e-3));
    check(worst >= 0, "concave curve: never falls between 0 and 1.8 V", worst, 0);
    close(bend(0.9), 700e6, 1e-3, "concave curve: through its point at 0.9 V");
    close(bend.inverse(bend(1.2)), 1.2, 1e-9, "concave curve: inverse of its value at 1.2 V");

    close(interpolate_linear({0.4, 1.4}, {90e-6, 110e-6}, 0.65), 95e-6, 1e-15,
          "pump current interpolated at 0.65 V");
}

void pairing_cases() {
    auto e = edge_errors({0, 10, 20, 30}, {1, 8.5, 21, 29});
    close(e[0], 1, 0, "edge pairing: fb after ref");
    close(e[1], -1.5, 0, "edge pairing: fb before ref");
    close(e[2], 1, 0, "edge pairing: nearer of two, later one");
    close(e[3], -1, 0, "edge pairing: nearer of two, earlier one");
    e = edge_errors({10}, {9, 11});
    close(e[0], -1, 0, "edge pairing: a tie takes the earlier fb edge");
}

void worst_cases() {
    close(double(index_of_lowest({58.2, 51.7, 60.1})), 1, 0, "lowest margin, in the middle");
    close(double(index_of_lowest({49.0, 55.5})), 0, 0, "lowest margin, first of two");
    close(double(index_of_lowest({55.5, 49.0})), 1, 0, "lowest margin, second of two");
    auto cold = [](std::vector<double> times) {
        std::vector<ColdResult> runs(times.size());
        for (size_t i = 0; i < times.size(); ++i) runs[i].lock_s = times[i];
        return index_of_slowest(runs);
    };
    close(double(cold({5.2e-6, 7.9e-6})), 1, 0, "slowest lock, second of two");
    close(double(cold({7.9e-6, 5.2e-6})), 0, 0, "slowest lock, first of two");
    close(double(cold({5.2e-6, kNever, 7.9e-6})), 1, 0, "slowest lock, one never locked");
    bool threw = false;
    try {
        index_of_lowest({});
    } catch (const std::exception&) {
        threw = true;
    }
    check(threw, "lowest margin of nothing throws", threw, 1);
}

Params flat_part(double f_ring) {
    Params p;
    p.corner = "selftest";
    p.vdd = 1.8;
    p.vctrl_points = {0, 0.45, 0.9, 1.35, 1.8};
    for (int b = 0; b < kBands; ++b)
        for (double v : p.vctrl_points) p.f_band[b].push_back(f_ring + 250e6 * (v - 0.9));
    p.lag_s = 2e-9;
    p.c_v2i_f = 0.12e-12;
    p.icp_points = {0.4, 1.4};
    p.icp_up_a = {100e-6, 100e-6};
    p.icp_dn_a = {100e-6, 100e-6};
    p.r_ohm = 8e3;
    p.c1_f = 25e-12;
    p.c2_f = 0.62e-12;
    p.pfd_reset_s = 0.35e-9;
    p.late_tau_s = 0.25e-9;
    p.div_delay_s = 0.3e-9;
    p.preset_v = 0.9;
    p.preset_tau_s = 0.15e-6;
    return p;
}

void divider_cases() {
    // Exactly 800 MHz at 0.9 V, reference on the fb edges, nothing moving vctrl: fb every 10 ns
    {
        Params p = flat_part(800e6);
        FixedController ctrl(3, 8);
        LoopConfig cfg;
        cfg.ref_first_s = 10.3e-9;
        Loop loop(p, ctrl, cfg);
        loop.set_filter(0.9, 0.9, 0.9);
        loop.set_divider(0);
        loop.set_ring_running(true);
        loop.run_until(60e-9);
        const auto& fb = loop.fb_edges();
        close(fb.at(0), 10e-9 + 0.3e-9, 1e-16, "divider: first fb edge, 8 cycles + delay");
        close(fb.at(4) - fb.at(0), 40e-9, 1e-16, "divider: four fb periods at N = 8");
    }

    // Reference stopped: the first fb edge sets dn for good, so vctrl ramps down; the later
    // fb edges must follow the RK4 phase of the same equations
    {
        Params p = flat_part(800e6);
        FixedController ctrl(3, 8);
        Loop loop(p, ctrl);
        loop.set_reference_running(false);
        loop.set_filter(0.9, 0.9, 0.9);
        loop.set_divider(7.5);
        loop.set_ring_running(true);
        loop.run_until(40e-9);
        const auto& fb = loop.fb_edges();
        double count0 = fb.at(0) - p.div_delay_s, count3 = fb.at(3) - p.div_delay_s;
        MonotoneCurve curve(p.vctrl_points, p.f_band[3]);
        FilterValues fv{p.r_ohm, p.c1_f, p.c2_f + p.c_v2i_f, p.lag_s};
        double cycles = 0;
        integrate(fv, {0.9, 0.9, 0.9}, -100e-6, false, 0, 1, count3 - fb.at(0), &cycles,
                  [&](double v) { return curve(v); });
        cycles += 800e6 * p.div_delay_s;
        close(cycles, 24, 1e-7, "divider: ring cycles between fb edges 1 and 4, pump down");
        check(count3 - count0 > 30e-9, "divider: slower than 800 MHz with the pump down",
              count3 - count0, 30e-9);
    }
}

}  // namespace

int main() {
    filter_cases();
    curve_cases();
    pairing_cases();
    worst_cases();
    divider_cases();
    std::printf("[selftest] %d failed\n", failures);
    return failures ? 1 : 0;
}
