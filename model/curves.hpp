// Avequad loop model: tuning and pump curves
#pragma once

#include <cstddef>
#include <vector>

namespace avequad {

// Monotone cubic (Fritsch-Carlson) through the points; held at the end values outside them.
class MonotoneCurve {
public:
    MonotoneCurve() = default;
    MonotoneCurve(std::vector<double> x, std::vector<double> y);

    double operator()(double x) const;
    double slope(double x) const;
    // x where the curve reaches y, clamped to the ends; the curve must be increasing
    double inverse(double y) const;
    double x_min() const { return x_.front(); }
    double x_max() const { return x_.back(); }
    double y_min() const { return y_.front(); }
    double y_max() const { return y_.back(); }

private:
    size_t segment(double x) const;
    std::vector<double> x_, y_, d_;
};

// Straight lines between the points; held at the end values outside them.
double interpolate_linear(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace avequad
