// Avequad loop model: cold start and phase-step runs
#pragma once

#include <vector>

#include "controller.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace avequad {

constexpr double kRefPeriod = 10e-9;

struct ColdStart {
    int n = 8;
    double v_start = 0, phase = 0;   // vctrl and vc1 at reset; divider count as a share of N
};

struct ColdResult {
    bool locked = false, cal_fail = false;
    double lock_s = kNever;          // from the release of rst_n to the rise of lock
    int band = 0;
    double vctrl = 0;                // at the rise of lock
    double acquisition_min = kNever, acquisition_max = -kNever;   // vctrl, pump on, lock low
    std::vector<Sample> record;
};

// Cold start from reset with the logic in the loop; runs past lock by t_after
ColdResult cold_start(const Params& p, Controller& ctrl, const ColdStart& start, double t_limit,
                      double t_after = 0);

// Edge errors (fb - ref) of the first `cycles` reference edges after a phase step of `lead`
// (reference ahead) from lock at v0 in band, the pump on and the band fixed; the band's
// frequencies are scaled so that it runs at (1 + offset) N x f_ref at v0 (within 5 %, else
// throws), offset being a frequency error the run starts with
std::vector<double> step_response(const Params& p, int n, int band, double v0, double lead,
                                  int cycles, double offset = 0);

// The case whose lock came last (one that never locked counts as last); throws when empty
size_t index_of_slowest(const std::vector<ColdResult>& runs);

// For each reference edge, the nearest feedback edge minus it; a tie takes the earlier one
std::vector<double> edge_errors(const std::vector<double>& ref, const std::vector<double>& fb);

}  // namespace avequad
