// Avequad loop model: tuning and pump curves
#include "curves.hpp"

#include <algorithm>
#include <cmath>

namespace avequad {

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y)
    : x_(std::move(x)), y_(std::move(y)), d_(x_.size()) {
    size_t n = x_.size();
    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i) secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);

    // Set end slopes one-sided, inner slopes by the weighted harmonic mean
    d_[0] = secant[0];
    d_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i) {
        double a = secant[i - 1], b = secant[i];
        if (a * b <= 0) {
            d_[i] = 0;
            continue;
        }
        double h0 = x_[i] - x_[i - 1], h1 = x_[i + 1] - x_[i];
        double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
        d_[i] = (w0 + w1) / (w0 / a + w1 / b);
    }

    // Limit the end slopes so that the end segments stay monotone
    for (size_t end : {size_t(0), n - 1}) {
        double s = secant[end == 0 ? 0 : n - 2];
        if (d_[end] * s <= 0) d_[end] = 0;
        else if (std::abs(d_[end]) > 3 * std::abs(s)) d_[end] = 3 * s;
    }
}

size_t MonotoneCurve::segment(double x) const {
    auto it = std::upper_bound(x_.begin(), x_.end(), x);
    size_t i = it == x_.begin() ? 0 : size_t(it - x_.begin()) - 1;
    return std::min(i, x_.size() - 2);
}

double MonotoneCurve::operator()(double x) const {
    if (x <= x_.front()) return y_.front();
    if (x >= x_.back()) return y_.back();
    size_t i = segment(x);
    double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[i] + (t3 - 2 * t2 + t) * h * d_[i] +
           (-2 * t3 + 3 * t2) * y_[i + 1] + (t3 - t2) * h * d_[i + 1];
}

double MonotoneCurve::slope(double x) const {
    if (x < x_.front() || x > x_.back()) return 0;
    size_t i = segment(x);
    double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    double t2 = t * t;
    return ((6 * t2 - 6 * t) * y_[i] + (6 * t2 - 6 * t) * -y_[i + 1]) / h +
           (3 * t2 - 4 * t + 1) * d_[i] + (3 * t2 - 2 * t) * d_[i + 1];
}

double MonotoneCurve::inverse(double y) const {
    if (y <= y_.front()) return x_.front();
    if (y >= y_.back()) return x_.back();
    double lo = x_.front(), hi = x_.back();
    for (int k = 0; k < 200 && hi - lo > 1e-15; ++k) {
        double mid = 0.5 * (lo + hi);
        ((*this)(mid) < y ? lo : hi) = mid;
    }
    return 0.5 * (lo + hi);
}

double interpolate_linear(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    size_t i = size_t(std::upper_bound(x.begin(), x.end(), at) - x.begin()) - 1;
    double t = (at - x[i]) / (x[i + 1] - x[i]);
    return y[i] + t * (y[i + 1] - y[i]);
}

}  // namespace avequad
