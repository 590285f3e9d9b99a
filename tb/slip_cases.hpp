// Slipping loops and a brief excursion of the lock window's flag
#pragma once

#include "harness.hpp"

namespace harness {

// Least pinned slip that sets REF_LOST
// A locked ring pinned 2 % fast moves div by the reference's low time (2 ns) in about 25 cycles,
// so the monitor trips before the lock detector's count clears lock after about 35.
constexpr double fast_slip = 0.02;

// Pin vctrl with the ring off by a fraction, and see that lock is never kept
inline void slipping_loops()
{
    for (bool wide : {false, true}) {
        for (int ratio : {13, 26}) {
            for (double off : {0.005, 0.01, 0.02, 0.03}) {
                const std::string setting = wide ? ", wide window" : ", narrow window";
                // The flag rule's 128 cycles and the two cycles of the flag's synchronizer
                const double clear_limit = 130 * reference_period;

                // Pinned from the start in an overridden band
                run_case(format("pinned %.1f %% off", off * 100) + " at N = " + std::to_string(ratio) + setting, [=] {
                    auto bench = new_bench();
                    const int band = ratio == 26 ? 14 : 64;
                    bench->loop.set_oscillator_scale((1 + off) * scale_for(band, table.vmid, ratio));
                    bench->loop.force_vctrl(table.vmid);
                    check(!bench->write(band_register, band), "BAND write accepted");
                    check(!bench->write(ctrl, wide ? 0x0d : 0x09), "CTRL write accepted");
                    start(*bench, ratio, lock_limit);
                    check(!bench->top().ref_lost && bench->trace.ref_lost_rises.empty(), "REF_LOST clear");
                    const auto& rises = bench->trace.locked_rises;
                    const auto& falls = bench->trace.locked_falls;
                    if (rises.empty()) {
                        check(true, "never reported locked");
                    } else {
                        const double held = (falls.empty() ? bench->loop.time() : falls.front()) - rises.front();
                        check(held <= clear_limit, format("lock cleared within %.2f us", clear_limit / us) +
                                                       format(" (held %.2f us)", held / us));
                    }
                });

                // Locked, then pinned and pushed off
                run_case(format("locked, then pinned %.1f %% off", off * 100) + " at N = " + std::to_string(ratio) + setting,
                         [=] {
                             auto bench = new_bench();
                             if (wide)
                                 check(!bench->write(ctrl, 0x05), "CTRL write of WIDE_SEL accepted");
                             check(start(*bench, ratio), "locked before the pin");
                             bench->run_for(0.5 * us);
                             const double pinned = bench->loop.time();
                             bench->loop.force_vctrl(bench->loop.vctrl());
                             bench->loop.set_oscillator_scale(1 + off);
                             bench->run_for(clear_limit + 0.5 * us);
                             const double cleared = first_after(bench->trace.locked_falls, pinned);
                             check(cleared >= 0 && cleared - pinned <= clear_limit,
                                   format("lock cleared within %.2f us", clear_limit / us) +
                                       format(" (%.2f us)", (cleared - pinned) / us));
                             check(bench->top().sel_ref, "tile sent back to the reference");
                             const bool lost = off >= fast_slip;
                             check(bench->top().ref_lost == lost && ((bench->read(status) & 0x08) != 0) == lost,
                                   std::string("STATUS reads REF_LOST ") + (lost ? "set" : "clear"));
                         });
            }
        }
    }
}

// Drive the phase error out of the window for 0.25 us, shorter than the flag rule
inline void flag_excursion()
{
    run_case("phase error out of the window for 0.25 us rides through", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        bench->run_for(1 * us);
        const double begin = bench->loop.time();
        bench->loop.set_extra_current(-200 * ps * table.pump_up_current / reference_period);
        const long sets_before = bench->wide_sets;
        bench->run_for(0.25 * us);
        bench->loop.set_extra_current(0);
        bench->run_for(2 * us);
        const long flagged = bench->wide_sets - sets_before;
        info("reference cycles with the flag set: " + std::to_string(flagged));
        check(flagged > 30, "phase error left the window");
        check(locked(*bench) && first_after(bench->trace.locked_falls, begin) < 0, "lock kept");
        check(!bench->top().ref_lost && bench->trace.ref_lost_rises.empty(), "REF_LOST clear");
    });
}

inline void slips()
{
    slipping_loops();
    flag_excursion();
}

}
