// Logic testbench around the loop model
#include "harness.hpp"
#include "slip_cases.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <limits>
#include <memory>
#include <string>
#include <utility>
#include <vector>

using namespace harness;

namespace {

// Cases

void cold_start_every_n()
{
    for (int ratio = 13; ratio <= 26; ++ratio) {
        run_case("cold start and lock at N = " + std::to_string(ratio), [ratio] {
            auto bench = new_bench();
            const bool ok = start(*bench, ratio);
            info(format("lock at %.2f us", bench->loop.time() / us) + ", band " + std::to_string(bench->top().band));
            check(ok, "lock within " + format("%.1f us of power-on reset", lock_limit / us));
            check_lock(*bench, ratio);
        });
    }
}

void band_edges()
{
    // Step the target by 0.5 % from 3 % below band 14's centre to 3 % above it
    const double centre = scale_for(14, table.vmid, 26);
    for (int step = -6; step <= 6; ++step) {
        const double shift = 0.005 * step;
        run_case(format("target %+.1f %% from band 14 at vmid", shift * 100), [=] {
            auto bench = new_bench();
            bench->loop.set_oscillator_scale(centre / (1 + shift));
            const bool ok = start(*bench, 26);
            check(ok, "lock within " + format("%.1f us", lock_limit / us));
            info("band " + std::to_string(bench->top().band));
            check_lock(*bench, 26);
        });
    }
}

void end_codes()
{
    struct Target {
        int code;
        double vctrl;
    } targets[] = {{0, 0.3505}, {0, 0.45}, {1, 0.3505}, {126, 0.3505}, {127, 0.3505}, {127, 0.25}};
    for (const Target& target : targets) {
        run_case("target in code " + std::to_string(target.code) + format(" at %.2f V", target.vctrl), [target] {
            auto bench = new_bench();
            bench->loop.set_oscillator_scale(scale_for(target.code, target.vctrl, 26));
            const bool ok = start(*bench, 26);
            check(ok, "lock within " + format("%.1f us", lock_limit / us));
            const int band = bench->top().band;
            check(std::abs(band - target.code) <= 1, "band " + std::to_string(band) + " next to the target's code");
            check_lock(*bench, 26);
        });
    }

    run_case("target beyond the fastest band: calibration fails", [] {
        auto bench = new_bench();
        bench->loop.set_oscillator_scale(scale_for(0, 0.50, 26) / 1.12);
        const bool ok = start(*bench, 26, lock_limit + 2 * us);
        check(!ok && bench->trace.locked_rises.empty(), "lock never reported");
        check(bench->top().cal_fail, "calibration reported failed");
        check((bench->read(status) & 0x02) != 0, "STATUS reads CAL_FAIL");
        check(bench->loop.on_ref() && bench->top().sel_ref, "tile stays on the reference");
        const model::TileRecord& tile = bench->loop.tile_record();
        check(tile.shortest_period > 3.9 * ns, format("tile never faster than the reference (%.3f ns)", tile.shortest_period / ns));
    });
}

// Swing div's phase by the error for 0.25 us in lock, and follow lock and the monitor
void phase_excursion(const Duty& duty, int ratio, double error)
{
    auto bench = new_bench_at(duty);
    check(!bench->write(ctrl, 0x05), "CTRL write of WIDE_SEL accepted");
    check(start(*bench, ratio), "locked");
    bench->watch_margin(true);
    bench->run_for(1 * us);
    check(bench->margin() >= margin_floor, format("monitor's sample %.2f ns from the count's step in lock", bench->margin() / ns));
    const double begin = bench->loop.time();
    bench->loop.set_extra_current(-error * table.pump_up_current / reference_period);
    double early = std::numeric_limits<double>::infinity();
    double late = -early;
    bench->loop.record_edges(true);
    bench->watch_margin(true);
    bench->run_for(0.25 * us);
    bench->loop.set_extra_current(0);
    bench->loop.record_edges(false);
    bench->run_for(2 * us);
    bench->watch_margin(false);

    // Measure the swing from the PFD's edges while lock lasts
    const double cleared = first_after(bench->trace.locked_falls, begin);
    const auto& references = bench->loop.reference_rises;
    const auto& dividers = bench->loop.divider_rises;
    for (double divider : dividers) {
        if (cleared >= 0 && divider > cleared)
            break;
        const auto next = std::lower_bound(references.begin(), references.end(), divider - reference_period / 2);
        if (next != references.end()) {
            early = std::min(early, divider - *next);
            late = std::max(late, divider - *next);
        }
    }
    info(format("div from %+.2f", early / ns) + format(" to %+.2f ns of the reference", late / ns));
    info(format("monitor's sample %.2f ns", bench->margin() / ns) + " from the count's step at the swing's peak in lock");
    check(std::fabs(error > 0 ? late : early) > 1.2 * ns, "phase swung past 1.2 ns in lock");
    if (cleared >= 0) {
        info(format("lock cleared %.3f us after the swing began", (cleared - begin) / us));
        bench->run_until_true([&] { return locked(*bench) && bench->loop.on_pll(); }, bench->loop.time() + lock_limit);
    }
    check(locked(*bench) && bench->loop.on_pll(), cleared < 0 ? "lock kept" : "locked again on the PLL");
    check(!bench->top().ref_lost && bench->trace.ref_lost_rises.empty(), "no lost-reference flag");
}

void divider_offsets()
{
    for (int offset_ps : {-300, -200, -100, 0, 100, 200, 300}) {
        run_case("div offset " + std::to_string(offset_ps) + " ps, lock held 20 us", [offset_ps] {
            auto bench = new_bench();
            bench->loop.set_divider_offset(offset_ps * ps);
            const bool ok = start(*bench, 26);
            check(ok, "lock within " + format("%.1f us", lock_limit / us));
            const double start_time = bench->loop.time();
            bench->run_for(20 * us);
            check(locked(*bench) && first_after(bench->trace.locked_falls, start_time) < 0, "lock held for 20 us");
            check(!bench->top().ref_lost && bench->trace.ref_lost_rises.empty(), "no lost-reference flag");
            check(!bench->loop.on_ref(), "tile stays on the PLL");
            info("synchronizer samples settled at random: " + std::to_string(bench->aperture_hits));
        });
    }

    // Swing div's phase 1.3 ns either way for 0.25 us in lock, as far as the fractional mode's steps
    // A leak holds the error while the wide window keeps the flag rule from clearing lock. The lock
    // detector's own count may still clear lock when div runs early, and the loop must then relock.
    for (const Duty& duty : duties) {
        for (int ratio : {13, 26}) {
            for (double error : {-1.3 * ns, 1.3 * ns}) {
                run_case(format("phase excursion of %+.1f ns", error / ns) + " for 0.25 us at N = " + std::to_string(ratio) +
                             ", wide window, reference " + duty.name,
                         [=] { phase_excursion(duty, ratio, error); });
            }
        }
    }

    // A static phase error from a leak on the filter shows whether the flag is read. The loop
    // settles at the leak's error plus the pump's zero-charge phase, and lock can only be
    // declared while that lies inside the window's measured width.
    struct Leak {
        double error_ps;
        bool wide;
    } leaks[] = {{30, false},   {-30, false}, {100, false}, {-100, false},
                 {300, false},  {-300, false}, {300, true},  {-300, true}};
    for (const Leak& leak : leaks) {
        run_case(format("static error %+.0f ps", leak.error_ps) + (leak.wide ? ", wide window" : ", narrow window"),
                 [leak] {
                     const double settled = leak.error_ps * ps + table.zero_charge_phase;
                     const double width = leak.wide ? table.lock_window_wide : table.lock_window_narrow;
                     const bool lockable = std::fabs(settled) < width;
                     info(format("settles at %+.1f ps", settled / ps) + format(" against a window of %.1f ps", width / ps));
                     auto bench = new_bench();
                     if (leak.wide)
                         check(!bench->write(ctrl, 0x05), "CTRL write of WIDE_SEL accepted");
                     bench->loop.set_extra_current(-leak.error_ps * ps * table.pump_up_current / reference_period);
                     const bool ok = start(*bench, 26, lock_limit + 2 * us);
                     if (lockable) {
                         check(ok, "lock with the flag clear");
                         bench->run_for(5 * us);
                         check(locked(*bench), "lock held for 5 us");
                     } else {
                         check(!ok && bench->trace.locked_rises.empty(), "lock never reported with the flag set");
                     }
                 });
    }
}

// Stop the reference from one edge for a time, and follow the loss and the relock
void lost_reference(int ratio, double gap, bool at_floor)
{
    std::string name = format("reference lost for %.0f ns", gap / ns) + " at N = " + std::to_string(ratio);
    if (at_floor)
        name += ", locked at 0.20 V";
    run_case(name, [=] {
        auto bench = new_bench();
        check(!bench->write(trim_register, 0x02), "TRIM write of x1.25 accepted");
        int band = -1;
        if (at_floor) {
            // Override the band to one that locks at the window's floor
            band = 14;
            bench->loop.set_oscillator_scale(scale_for(band, 0.20, ratio));
            check(!bench->write(band_register, band), "BAND write accepted");
            check(!bench->write(ctrl, 0x09), "CTRL write of BAND_OVERRIDE accepted");
        }
        check(start(*bench, ratio), "locked before the loss");
        bench->run_for(1 * us);
        if (at_floor)
            info(format("vctrl %.3f V before the loss", bench->loop.vctrl()));

        // Stop the reference
        const double stop = std::ceil(bench->loop.time() / reference_period) * reference_period + 1 * ns + 0.5 * ns;
        bench->loop.stop_reference(stop, stop + gap);
        bench->loop.reset_tile_record();
        bench->run_until(stop + gap);
        const double hold = first_after(bench->trace.hold_rises, stop);
        check(hold >= 0 && hold - stop <= 50 * ns,
              hold >= 0 ? format("hold within 50 ns (%.1f ns)", (hold - stop) / ns) : "hold within 50 ns (hold never rose)");
        const model::TileRecord parked = bench->loop.tile_record();
        const bool parked_low = !bench->loop.tile() && parked.last_rise < stop + std::min(gap, 60 * ns);
        check(parked_low, format("tile parked low (last rise %.1f ns after the stop)", (parked.last_rise - stop) / ns));

        // Relock after the return
        const bool ok = bench->run_until_true([&] { return locked(*bench); }, bench->loop.time() + lock_limit);
        check(ok, format("relock after the return (%.2f us)", (bench->loop.time() - stop - gap) / us));
        check(divider_is(*bench, ratio), "relock at the stored N = " + std::to_string(ratio));
        check(bench->top().trim == 2, "trim kept at x1.25");
        if (at_floor)
            check(bench->top().band == band, "band override kept");
        check(bench->top().ref_lost, "sticky lost-reference bit set");
        check((bench->read(status) & 0x08) != 0, "STATUS reads REF_LOST");
        check(!bench->write(status, 0x08) && !(bench->read(status) & 0x08), "REF_LOST clears on a write of 1");
        bench->run_for(0.5 * us);
        const model::TileRecord& tile = bench->loop.tile_record();
        check(tile.shortest_period >= shortest_tile_period,
              format("no tile period shorter than 153.8 ps (shortest %.1f ps)", tile.shortest_period / ps));
        info(format("shortest tile high %.1f ps", tile.shortest_high / ps) +
             format(", low %.1f ps", tile.shortest_low / ps));
    });
}

void lost_references()
{
    lost_reference(26, 50 * ns, false);
    lost_reference(26, 200 * ns, false);
    lost_reference(26, 2 * us, false);
    lost_reference(13, 1 * us, false);
    lost_reference(26, 2 * us, true);
}

// Latest hold after the first missing edge of a gap
// The monitor trips about 14 ns after the missing edge. The bound adds half a reference period for
// the duty and div's phase, and still fails a trip one div cycle late (17.9 ns).
constexpr double hold_bound = 16 * ns;

struct GapSummary {
    int runs = 0;
    std::vector<std::string> missed;
    double shortest = std::numeric_limits<double>::infinity();
    double hold_first = std::numeric_limits<double>::infinity();
    double hold_last = 0;
    double margin = std::numeric_limits<double>::infinity();
};

// Stop the reference once in a locked bench, from a phase of a reference period, and follow the relock
// Whole periods of two per phase move the gap across the lock detector's window of 32. The
// bench is left locked on the PLL with the sticky bit cleared, ready for the next gap.
void reference_gap(Bench& bench, const Duty& duty, int ratio, int periods, int phase, int phases, GapSummary& summary)
{
    // Show lock, the tile on the PLL and the sticky bit clear before the gap
    bench.watch_margin(true);
    bench.run_for(1 * us);
    bench.watch_margin(false);
    const double margin = bench.margin();
    summary.margin = std::min(summary.margin, margin);
    check(margin >= margin_floor, format("monitor's sample %.2f ns from the count's step in lock", margin / ns));
    info(format("vctrl %.3f V", bench.loop.vctrl()) + ", band " + std::to_string(bench.top().band));
    const int before = bench.read(status);
    char text[8];
    std::snprintf(text, sizeof text, "0x%02x", before);
    check((before & 0x0d) == 0x01, std::string("STATUS reads LOCKED with ON_REF and REF_LOST clear (") + text + ")");

    // Stop at its phase of a reference period, and find the first edge that does not come
    const double origin = 1 * ns;
    const double edge = origin + std::ceil((bench.loop.time() - origin) / reference_period) * reference_period;
    const double cycle = edge + (1 + 2 * phase) * reference_period;
    const double share = (phase + 0.5) / phases;
    const double stop = cycle + share * reference_period;
    const bool high = share < duty.high;
    const double missing = cycle + (high ? duty.high : 1.0) * reference_period;
    const double gap = periods * reference_period;
    bench.loop.stop_reference(stop, stop + gap);
    bench.run_until(stop);
    check(locked(bench) && bench.loop.on_pll() && !bench.top().sel_ref && !bench.top().ref_lost &&
              bench.trace.ref_lost_rises.empty(),
          std::string("at the stop, locked with the tile on the PLL and the sticky bit clear, reference stopped ") +
              (high ? "high" : "low"));
    bench.loop.reset_tile_record();
    bench.run_until(stop + gap + 100 * ns);

    // Judge the hold from the first missing edge
    const double hold = first_after(bench.trace.hold_rises, stop);
    if (hold >= 0) {
        summary.hold_first = std::min(summary.hold_first, hold - missing);
        summary.hold_last = std::max(summary.hold_last, hold - missing);
    }
    check(hold >= missing && hold - missing <= hold_bound,
          hold >= 0 ? format("hold %.1f ns after the first missing edge", (hold - missing) / ns) +
                          format(", within %.0f ns", hold_bound / ns)
                    : "hold rose after the first missing edge (hold never rose)");

    // Follow the relock to the hand-back
    const bool relocked =
        bench.run_until_true([&] { return locked(bench) && bench.loop.on_pll(); }, bench.loop.time() + lock_limit);
    const double relock = first_after(bench.trace.locked_rises, missing);
    check(relocked && relock >= 0,
          relock >= 0 ? format("relocked %.2f us after the first missing edge, tile on the PLL", (relock - missing) / us)
                      : "relocked after the gap (lock was never cleared)");
    check(divider_is(bench, ratio), "relock at the stored N = " + std::to_string(ratio));
    check(bench.top().ref_lost && (bench.read(status) & 0x08) != 0, "sticky bit set after the gap, STATUS reads REF_LOST");
    check(!bench.write(status, 0x08) && !(bench.read(status) & 0x08), "REF_LOST clears on a write of 1");
    bench.run_for(0.5 * us);
    const model::TileRecord& tile = bench.loop.tile_record();
    const double period = tile.shortest_period;
    summary.shortest = std::min(summary.shortest, period);
    info(format("shortest tile period %.3f us after the first missing edge", (tile.shortest_period_at - missing) / us) +
         ", band " + std::to_string(bench.top().band));
    check(period >= shortest_tile_period, format("no tile period shorter than 153.8 ps (shortest %.2f ps)", period / ps));
    bench.trace.ref_lost_rises.clear();
}

// Stop the reference in lock for one to eleven periods, from 16 phases of a reference period, at
// N = 13 and 26 and three duty cycles
// Every gap must hold the loop, set the sticky bit, and leave no tile period below 154 ps until the
// loop has relocked and handed the clock back. The reference holds its level through the gap, so
// phases 0 to 5 always stop it high, 10 to 15 always low, and 6 to 9 high or low with the duty. The
// 16 gaps of one length run one after another in one bench, which is started afresh after any miss.
void reference_gaps()
{
    constexpr int phases = 16;
    GapSummary summary;
    for (const Duty& duty : duties) {
        for (int ratio : {26, 13}) {
            for (int periods = 1; periods <= 11; ++periods) {
                std::unique_ptr<Bench> bench;
                for (int phase = 0; phase < phases; ++phase) {
                    const std::string name = "reference gap of " + std::to_string(periods) + " periods at N = " +
                                             std::to_string(ratio) + ", phase " + std::to_string(phase) + "/" +
                                             std::to_string(phases) + ", reference " + duty.name;
                    const int missed = runs_failed;
                    run_case(name, [&] {
                        if (!bench) {
                            bench = new_bench_at(duty);
                            check(start(*bench, ratio), "locked before the first gap");
                            run_until_on_pll(*bench, bench->loop.time() + 0.5 * us);
                        }
                        reference_gap(*bench, duty, ratio, periods, phase, phases, summary);
                    });
                    ++summary.runs;
                    if (runs_failed != missed) {
                        summary.missed.push_back(name);
                        bench.reset();
                    }
                }
            }
        }
    }
    info(format("reference gaps: %.0f runs", summary.runs) + format(", %.0f missed", summary.missed.size()) +
         format(", shortest tile period %.2f ps", summary.shortest / ps) + format(", hold %.1f", summary.hold_first / ns) +
         format(" to %.1f ns after the first missing edge", summary.hold_last / ns) +
         format(", monitor's sample at least %.2f ns from the count's step", summary.margin / ns));
    for (const std::string& name : summary.missed)
        info("missed: " + name);
}

void power_down()
{
    run_case("power-down request in lock", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        bench->run_for(0.5 * us);
        const double request = bench->loop.time();
        check(!bench->write(ctrl, 0x00), "CTRL write of EN = 0 accepted");
        const bool down = bench->run_until_true([&] { return bench->top().pd; }, request + 1 * us);
        check(down, "pd raised");
        const double on_ref = first_after(bench->trace.on_ref_rises, request);
        const double pd = first_after(bench->trace.pd_rises, request);
        check(on_ref >= 0 && pd > on_ref, format("tile on the reference before pd (%.0f ns before)", (pd - on_ref) / ns));
        bench->loop.reset_tile_record();
        bench->run_for(1 * us);
        const model::TileRecord& tile = bench->loop.tile_record();
        check(!bench->loop.ring_running() && tile.rising_edges >= 240 && tile.shortest_period > 3.9 * ns,
              "tile runs on the reference with the ring stopped");
        check(!bench->top().locked, "lock cleared");
    });

    run_case("power-down request during a loss of the reference", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        bench->run_for(0.5 * us);
        check(!bench->write(ctrl, 0x00), "CTRL write of EN = 0 accepted");
        const double stop = bench->loop.time() + 0.5 * ns;
        bench->loop.stop_reference(stop, stop + 1 * us);
        bench->loop.reset_tile_record();
        bench->run_until(stop + 1 * us);
        check(bench->top().pd && !bench->loop.ring_running(), "pd raised during the loss");
        const model::TileRecord parked = bench->loop.tile_record();
        check(!bench->loop.tile() && parked.last_rise < stop + 100 * ns, "tile parked low");
        bench->loop.reset_tile_record();
        bench->run_for(1 * us);
        const model::TileRecord& tile = bench->loop.tile_record();
        check(bench->top().pd, "still powered down after the return");
        check(bench->loop.on_ref() && tile.rising_edges >= 200 && tile.shortest_period > 3.9 * ns,
              "tile runs on the reference after the return");
    });
}

void relock_requests()
{
    run_case("new N written during the band search", [] {
        auto bench = new_bench();
        bench->run_until(3.0 * us);
        check(!bench->top().locked && bench->top().hold, "search in progress at 3.0 us");
        check(!bench->write(ndiv, 18), "NDIV write of 18 accepted");
        const bool ok = bench->run_until_true([&] { return locked(*bench); }, bench->loop.time() + lock_limit);
        check(ok, "lock after the write");
        check_lock(*bench, 18);
    });

    run_case("new N written during acquisition", [] {
        auto bench = new_bench();
        const bool acquiring = bench->run_until_true([&] { return !bench->trace.hold_falls.empty(); }, lock_limit);
        check(acquiring, "acquisition started");
        check(!bench->top().locked, "not locked yet");
        check(!bench->write(ndiv, 15), "NDIV write of 15 accepted");
        const bool ok = bench->run_until_true([&] { return locked(*bench) && divider_is(*bench, 15); },
                                              bench->loop.time() + lock_limit);
        check(ok, "lock at the new N after the write");
        check_lock(*bench, 15);
    });

    run_case("voltage-scaling request while locked", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        bench->run_for(0.5 * us);
        const double request = bench->loop.time();
        check(!bench->write(ctrl, 0x03), "CTRL write of VSCALE accepted");
        check((bench->read(ctrl) & 0x02) == 0, "VSCALE reads 0");
        const bool ok = bench->run_until_true([&] { return locked(*bench) && !bench->trace.hold_falls.empty() &&
                                                           bench->trace.hold_falls.back() > request; },
                                              request + 2 * lock_limit);
        const double to_ref = first_after(bench->trace.on_ref_rises, request);
        const double hold = first_after(bench->trace.hold_rises, request);
        const double release = first_after(bench->trace.hold_falls, request);
        check(to_ref >= 0 && hold >= to_ref, "tile on the reference before the loop is held");
        check(hold >= 0 && release - hold >= 1.0 * us, format("loop held %.2f us, at least the 1.0 us wait", (release - hold) / us));
        check(ok, format("lock again (%.2f us after the request)", (bench->loop.time() - request) / us));
        check_lock(*bench, 26);
    });

    run_case("register access to an unused address", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        std::vector<int> before;
        for (int address = 0; address < 6; ++address)
            before.push_back(bench->read(address));
        const int p = bench->top().p;
        const int s = bench->top().s;
        check(bench->write(6, 0x01), "write to address 6 sets pslverr");
        check(bench->write(7, 0xff), "write to address 7 sets pslverr");
        const Access read6 = bench->access(false, 6, 0);
        const Access read7 = bench->access(false, 7, 0);
        check(read6.error && read6.read_value == 0 && read7.error && read7.read_value == 0,
              "reads of addresses 6 and 7 return 0 with pslverr");
        check(bench->write(ndiv, 27), "NDIV write of 27 sets pslverr");
        std::vector<int> after;
        for (int address = 0; address < 6; ++address)
            after.push_back(bench->read(address));
        check(before == after, "registers unchanged");
        bench->run_for(1 * us);
        check(locked(*bench) && bench->trace.locked_falls.empty() && bench->top().p == p && bench->top().s == s,
              "loop unchanged and still locked");
    });
}

void relock_time()
{
    double search = -1, low = -1, high = -1;
    run_case("step from N = 26 to N = 13 with the band search", [&] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked at N = 26");
        bench->run_for(1 * us);
        search = relock_to(*bench, 13);
        check_lock(*bench, 13);
    });

    for (double vctrl : {window_floor, window_top}) {
        run_case(format("step from N = 26 at %.3f V", vctrl) + " to N = 13 with the band search", [&] {
            auto bench = new_bench();
            if (!lock_at_window_end(*bench, vctrl))
                return;
            (vctrl < table.vmid ? low : high) = relock_to(*bench, 13);
            check_lock(*bench, 13);
        });
    }
    report_relock(search, low, high);
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMETER_TABLE [GROUP...]\n");
        return 2;
    }
    try {
        table = model::Parameters::read(argv[1]);
    } catch (const std::exception& error) {
        std::printf("logic bench: %s\n", error.what());
        std::printf("failures = 1\n");
        return 1;
    }

    // Run every group, or those named, and print the CPU time of each
    const std::pair<const char*, void (*)()> groups[] = {
        {"cold_start", cold_start_every_n}, {"band_edges", band_edges},     {"end_codes", end_codes},
        {"divider_offsets", divider_offsets}, {"lost_references", lost_references}, {"reference_gaps", reference_gaps},
        {"slips", slips},                     {"power_down", power_down},   {"relock_requests", relock_requests},
        {"relock_time", relock_time}};
    const std::vector<std::string> chosen(argv + 2, argv + argc);
    for (const auto& [name, group] : groups) {
        if (!chosen.empty() && std::find(chosen.begin(), chosen.end(), name) == chosen.end())
            continue;
        const std::clock_t begin = std::clock();
        group();
        std::printf("logic bench: %s took %.1f CPU-s\n", name, static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC);
        std::fflush(stdout);
    }

    // Report failed checks as the figure, and keep the exit status for a bench that could not run
    std::printf("failures = %d\n", failures);
    return 0;
}
