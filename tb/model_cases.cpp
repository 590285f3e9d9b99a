// Review cases in the loop model with the control logic
#include "harness.hpp"
#include "slip_cases.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <memory>
#include <string>
#include <vector>

using namespace harness;

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

// Supply range of the specification, 0.70 V within 5 %
constexpr double supply_low = 0.665;
constexpr double supply_high = 0.735;
constexpr double supply_step = 0.035;

// Slow supply ramp, and the temperature range of the specification
constexpr double supply_ramp_rate = 1e-3 / us;
constexpr double temperature_low = -40;
constexpr double temperature_high = 125;
constexpr double temperature_swing = 100;

// Largest search residual of the band budget
constexpr double search_residual = 0.032;

int cases_failed = 0;

template <typename... Values>
std::string text(const char* pattern, Values... values)
{
    char buffer[512];
    std::snprintf(buffer, sizeof buffer, pattern, values...);
    return buffer;
}

// Print one review case as a pass or a miss, with its figures
void report(const std::string& name, bool pass, const std::string& figures)
{
    if (!pass)
        ++cases_failed;
    std::printf("case_%s = %d  (%s)\n", name.c_str(), pass ? 1 : 0, figures.c_str());
    std::fflush(stdout);
}

// Start from power-up with the header settling, and the pump's worst mismatch seed if asked
std::unique_ptr<Bench> powered_bench(bool worst_pump = false)
{
    return new_bench([worst_pump](model::Loop& loop) {
        loop.settle_header_from(0);
        loop.use_worst_pump_mismatch(worst_pump);
    });
}

double frequency_error(Bench& bench, int ratio)
{
    return bench.loop.frequency() / (ratio * table.reference_frequency) - 1;
}

// Relock

// Step from N = 26 to 13 and back from a lock by the search, then step to 13 from locks at both
// ends of the window, where the hold has the most to pull back to vmid before the search
void relock()
{
    const int before = failures;
    double search = -1, low = -1, high = -1;
    run_case("relock from N = 26 to N = 13 and back, with the band search", [&] {
        auto bench = powered_bench();
        check(start(*bench, 26), "locked at N = 26");
        bench->run_for(1 * us);

        search = relock_to(*bench, 13);
        bench->run_for(1 * us);
        check(std::fabs(frequency_error(*bench, 13)) < 1e-4, "ring at 13 times the reference");

        const double up = relock_to(*bench, 26);
        if (up > 0)
            std::printf("relock_back_us = %.3f\n", up / us);
        bench->run_for(1 * us);
        check(std::fabs(frequency_error(*bench, 26)) < 1e-4, "ring at 26 times the reference");

        const double shortest = bench->loop.tile_record().shortest_period;
        check(shortest >= shortest_tile_period, format("no tile period shorter than 153.8 ps (shortest %.2f ps)", shortest / ps));
    });

    for (double vctrl : {window_floor, window_top}) {
        run_case(format("relock from N = 26 at %.3f V", vctrl) + " to N = 13, with the band search", [&] {
            auto bench = powered_bench();
            if (!lock_at_window_end(*bench, vctrl))
                return;
            bench->loop.reset_tile_record();
            const double time = relock_to(*bench, 13);
            (vctrl < table.vmid ? low : high) = time;
            bench->run_for(1 * us);
            info("band " + std::to_string(bench->top().band) + format(", vctrl %.3f V at N = 13", bench->loop.vctrl()));
            check(std::fabs(frequency_error(*bench, 13)) < 1e-4, "ring at 13 times the reference");
            const double shortest = bench->loop.tile_record().shortest_period;
            check(shortest >= shortest_tile_period, format("no tile period shorter than 153.8 ps (shortest %.2f ps)", shortest / ps));
        });
    }
    report_relock(search, low, high);
    report("relock", failures == before,
           text("from the search's lock %.3f us, from %.3f V %.3f us, from %.3f V %.3f us, hold time constant %.0f ns",
                search / us, window_floor, low / us, window_top, high / us, table.hold_time_constant / ns));
}

// Cold start with the header settling (design review S3)

void cold_start_with_header()
{
    const int before = failures;
    double lock_first = infinity, lock_last = 0, vctrl_low = infinity, vctrl_high = 0, shortest = infinity;
    int band_moves = 0;
    int runs = 0;

    for (int ratio = 13; ratio <= 26; ++ratio) {
        for (bool worst : {false, true}) {
            if (worst && ratio != 13 && ratio != 26)
                continue;
            const std::string name = "cold start with the header settling at N = " + std::to_string(ratio) +
                                     (worst ? ", worst pump mismatch seed" : "");
            run_case(name, [&] {
                ++runs;
                auto bench = powered_bench(worst);
                const bool ok = start(*bench, ratio);
                const double lock_at = bench->loop.time();
                check(ok, format("lock declared within 7.5 us of power-on reset (%.2f us)", lock_at / us));
                if (!ok)
                    return;
                const bool handed = run_until_on_pll(*bench, lock_at + 0.5 * us);
                check(handed, format("tile handed to the PLL (%.0f ns after lock)", (bench->loop.time() - lock_at) / ns));
                bench->run_for(1 * us);
                const double vctrl = bench->loop.vctrl();
                check(vctrl >= 0.20 && vctrl <= 0.50, format("vctrl %.3f V within 0.20 to 0.50 V", vctrl));
                check(std::fabs(frequency_error(*bench, ratio)) < 1e-4, "ring at N times the reference");
                check(!bench->loop.on_ref() && bench->top().locked, "still locked with the tile on the PLL");
                const double period = bench->loop.tile_record().shortest_period;
                check(period >= shortest_tile_period, format("no tile period shorter than 153.8 ps (shortest %.2f ps)", period / ps));

                lock_first = std::min(lock_first, lock_at);
                lock_last = std::max(lock_last, lock_at);
                vctrl_low = std::min(vctrl_low, vctrl);
                vctrl_high = std::max(vctrl_high, vctrl);
                shortest = std::min(shortest, period);

                // Compare the band with the one that a settled header gives
                // Two Verilated models alive at once hung this bench on a futex, so the first goes first.
                if (!worst) {
                    const int band = bench->top().band;
                    bench.reset();
                    auto settled = new_bench();
                    start(*settled, ratio);
                    const int settled_band = settled->top().band;
                    info("band " + std::to_string(band) + ", band " + std::to_string(settled_band) + " with the header settled");
                    band_moves += band != settled_band;
                }
            });
        }
    }
    report("cold_start_header", failures == before,
           text("%d runs, lock %.2f to %.2f us, vctrl %.3f to %.3f V, %d of 14 bands moved by the settling, "
                "shortest tile period %.2f ps, header time constant %.0f ns",
                runs, lock_first / us, lock_last / us, vctrl_low, vctrl_high, band_moves, shortest / ps,
                table.header_time_constant / ns));
}

// A disturbance to a locked loop, judged by the lock rules of the architecture

struct Ride {
    bool kept = false;
    bool relocked = false;
    int clears = 0;
    double first_clear = -1;
    double relocked_after = -1;
    long flagged = 0;
    double vctrl_end = 0;
    double vctrl_low = infinity;
    double vctrl_high = 0;
    double fast = 0;
    double shortest = infinity;
};

// Run from now to the end, and on past it until a loop that lost lock is locked again
Ride ride(Bench& bench, int ratio, double end)
{
    Ride result;
    const double begin = bench.loop.time();
    const long sets_before = bench.wide_sets;
    const std::size_t falls_before = bench.trace.locked_falls.size();
    long sets_at_clear = -1;
    auto sample = [&] {
        if (sets_at_clear < 0 && bench.trace.locked_falls.size() > falls_before)
            sets_at_clear = bench.wide_sets;
        result.vctrl_low = std::min(result.vctrl_low, bench.loop.vctrl());
        result.vctrl_high = std::max(result.vctrl_high, bench.loop.vctrl());
        if (bench.loop.on_pll())
            result.fast = std::max(result.fast, frequency_error(bench, ratio));
    };
    while (bench.loop.time() < end) {
        bench.run_for(reference_period);
        sample();
    }
    const double limit = bench.loop.time() + lock_limit;
    while (!(locked(bench) && bench.loop.on_pll()) && bench.loop.time() < limit) {
        bench.run_for(reference_period);
        sample();
    }
    bench.run_for(0.5 * us);

    const auto& falls = bench.trace.locked_falls;
    result.clears = static_cast<int>(falls.size() - falls_before);
    result.flagged = (sets_at_clear < 0 ? bench.wide_sets : sets_at_clear) - sets_before;
    result.vctrl_end = bench.loop.vctrl();
    result.shortest = bench.loop.tile_record().shortest_period;
    const bool locked_now = locked(bench) && bench.loop.on_pll() && divider_is(bench, ratio);
    if (result.clears == 0) {
        result.kept = locked_now && first_after(bench.trace.on_ref_rises, begin) < 0;
    } else {
        result.first_clear = falls[falls_before];
        const double to_reference = first_after(bench.trace.on_ref_rises, result.first_clear);
        result.relocked = locked_now && to_reference >= 0;
        result.relocked_after = first_after(bench.trace.locked_rises, result.first_clear) - result.first_clear;
    }
    return result;
}

std::string describe(const Ride& ride, double start)
{
    std::string outcome;
    if (ride.kept)
        outcome = "rode through";
    else if (ride.relocked)
        outcome = text("cleared at %.2f us and relocked %.2f us later", (ride.first_clear - start) / us, ride.relocked_after / us);
    else
        outcome = ride.clears ? "cleared and not relocked" : "lock not held";
    return outcome + text(", %d clears, %ld flagged cycles, vctrl %.3f to %.3f V (%.3f V at the end), "
                          "ring up to %+.2f %% on the tile, shortest period %.2f ps",
                          ride.clears, ride.flagged, ride.vctrl_low, ride.vctrl_high, ride.vctrl_end, ride.fast * 100,
                          ride.shortest / ps);
}

void judge(const Ride& ride, double start, bool tile_period)
{
    info(describe(ride, start));
    check(ride.kept || ride.relocked, "stays locked on the PLL, or clears lock and relocks with the tile on the reference");
    if (tile_period)
        check(ride.shortest >= shortest_tile_period,
              format("no tile period shorter than 153.8 ps (shortest %.2f ps)", ride.shortest / ps));
}

// Lock at N with the band override and the ring placed off its band's centre at vmid
std::unique_ptr<Bench> locked_off_centre(int ratio, double offset)
{
    auto bench = powered_bench();
    const int band = table.vco_band_for_target;
    bench->loop.set_oscillator_scale((1 + offset) * scale_for(band, table.vmid, ratio));
    check(!bench->write(band_register, band), "BAND write of " + std::to_string(band) + " accepted");
    check(!bench->write(ctrl, 0x09), "CTRL write of BAND_OVERRIDE accepted");
    return bench;
}

// Temperature ramp of 100 K (design review R4)

void temperature_ramp(double duration)
{
    const double swing = table.temperature + temperature_swing <= temperature_high ? temperature_swing : -temperature_swing;
    const double target_temperature = table.temperature + swing;
    if (target_temperature < temperature_low)
        throw std::runtime_error("no 100 K ramp fits the temperature range from the table's temperature");
    const bool faster = table.temperature_drift * swing > 0;
    const int before = failures;
    std::string figures = text("%+.0f K from %.0f C over %.0f us at %+.2f MHz/K", swing, table.temperature,
                               duration / us, table.temperature_drift / 1e6);

    // The search's own band, then the band whose residual leaves the least room for the drift
    for (bool at_edge : {false, true}) {
        const std::string setting = at_edge ? text(", locked %.1f %% off the band centre", search_residual * 100)
                                            : ", band from the search";
        run_case(text("temperature ramp of %+.0f K over %.0f us at N = 26", swing, duration / us) + setting, [&] {
            auto bench = at_edge ? locked_off_centre(26, faster ? search_residual : -search_residual) : powered_bench();
            check(start(*bench, 26), "locked before the ramp");
            run_until_on_pll(*bench, bench->loop.time() + 0.5 * us);
            bench->run_for(1 * us);
            const double begin = bench->loop.time();
            const double vctrl = bench->loop.vctrl();
            bench->loop.temperature_change().ramp(begin, duration, swing);
            const Ride result = ride(*bench, 26, begin + duration + 2 * us);
            info(format("vctrl %.3f V before the ramp", vctrl) + format(", %.3f V after it", bench->loop.vctrl()));
            judge(result, begin, false);
            figures += (at_edge ? "; off centre: " : "; searched: ") + describe(result, begin);
        });
    }
    report(text("temperature_ramp_%.0fus", duration / us), failures == before, figures);
}

// Supply steps and a slow ramp with the measured pushing (design review T12 and T13)

void supply_steps(double edge)
{
    const int before = failures;
    std::string figures = text("35 mV over %.0f ns at %.2f GHz/V", edge / ns, table.supply_pushing / 1e9);
    for (double sign : {1.0, -1.0}) {
        const double to = table.supply + sign * supply_step;
        if (to > supply_high + 1e-6 || to < supply_low - 1e-6) {
            info(text("a step of %+.0f mV from %.3f V leaves 0.665 to 0.735 V and is not part of this corner",
                      sign * supply_step * 1e3, table.supply));
            figures += text("; %+.0f mV: outside the supply range", sign * supply_step * 1e3);
            continue;
        }
        for (int ratio : {26, 13}) {
            run_case(text("supply step of %+.0f mV", sign * supply_step * 1e3) + text(" over %.0f ns", edge / ns) +
                         " at N = " + std::to_string(ratio),
                     [&] {
                         auto bench = powered_bench();
                         check(start(*bench, ratio), "locked before the step");
                         run_until_on_pll(*bench, bench->loop.time() + 0.5 * us);
                         bench->run_for(1 * us);
                         const double begin = bench->loop.time();
                         bench->loop.supply_change().ramp(begin, edge, sign * supply_step);
                         const Ride result = ride(*bench, ratio, begin + edge + 3 * us);
                         judge(result, begin, true);
                         figures += text("; %+.0f mV", sign * supply_step * 1e3) + " at N = " + std::to_string(ratio) +
                                    ": " + describe(result, begin);
                     });
        }
    }
    report(text("supply_step_%.0fns", edge / ns), failures == before, figures);
}

void supply_ramp()
{
    const int before = failures;
    std::string figures;
    run_case(text("slow supply ramp across 0.665 to 0.735 V at %.1f mV/us at N = 26", supply_ramp_rate * us * 1e3), [&] {
        auto bench = powered_bench();
        check(start(*bench, 26), "locked before the ramp");
        run_until_on_pll(*bench, bench->loop.time() + 0.5 * us);
        bench->run_for(1 * us);
        const double begin = bench->loop.time();

        // Visit the low end, then the high end, and return to the corner's supply
        model::Profile& supply = bench->loop.supply_change();
        double at = begin;
        for (double to : {supply_low, supply_high, table.supply}) {
            const double change = to - table.supply;
            const double duration = std::fabs(change - supply.at(at)) / supply_ramp_rate;
            supply.ramp(at, duration, change);
            at += duration;
        }
        const Ride result = ride(*bench, 26, at + 2 * us);
        judge(result, begin, true);
        figures = text("%.0f us, ", (at - begin) / us) + describe(result, begin);
    });
    report("supply_ramp", failures == before, figures);
}

// A supply step that comes after a voltage-scaling request, as the architecture asks
void supply_step_after_request()
{
    const int before = failures;
    const double sign = table.supply + supply_step <= supply_high + 1e-6 ? 1 : -1;
    std::string figures;
    run_case(text("supply step of %+.0f mV over 10 ns after a voltage-scaling request at N = 26", sign * supply_step * 1e3), [&] {
        auto bench = powered_bench();
        check(start(*bench, 26), "locked before the request");
        run_until_on_pll(*bench, bench->loop.time() + 0.5 * us);
        bench->run_for(1 * us);
        const double request = bench->loop.time();
        check(!bench->write(ctrl, 0x03), "CTRL write of VSCALE accepted");
        const bool held = bench->run_until_true(
            [&] { return bench->loop.on_ref() && first_after(bench->trace.hold_rises, request) >= 0; }, request + 1 * us);
        check(held, "tile on the reference and the loop held");
        const double begin = bench->loop.time();
        bench->loop.supply_change().ramp(begin, 10 * ns, sign * supply_step);
        const bool ok = bench->run_until_true([&] { return locked(*bench); }, begin + lock_limit);
        check(ok, format("lock again (%.2f us after the step)", (bench->loop.time() - begin) / us));
        run_until_on_pll(*bench, bench->loop.time() + 0.5 * us);
        bench->run_for(1 * us);
        const double vctrl = bench->loop.vctrl();
        check(vctrl >= 0.20 && vctrl <= 0.50, format("vctrl %.3f V within 0.20 to 0.50 V", vctrl));
        check(locked(*bench) && bench->loop.on_pll(), "locked with the tile on the PLL");
        const double shortest = bench->loop.tile_record().shortest_period;
        check(shortest >= shortest_tile_period, format("no tile period shorter than 153.8 ps (shortest %.2f ps)", shortest / ps));
        figures = text("relock %.2f us after the request, vctrl %.3f V, band %d, shortest tile period %.2f ps",
                       (bench->trace.locked_rises.back() - request) / us, vctrl, static_cast<int>(bench->top().band),
                       shortest / ps);
    });
    report("supply_step_after_request", failures == before, figures);
}

// Slipping loops and a brief excursion of the flag (design review S2 and T13)

void slipping()
{
    const int before = failures;
    const int started = runs_started;
    const int missed = runs_failed;
    slipping_loops();
    report("slipping", failures == before, text("%d runs, %d missed", runs_started - started, runs_failed - missed));

    const int excursion_before = failures;
    flag_excursion();
    report("flag_excursion", failures == excursion_before, failures == excursion_before ? "lock kept" : "lock lost");
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_cases PARAMETER_TABLE\n");
        return 2;
    }
    try {
        table = model::Parameters::read(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model cases: %s\n", error.what());
        return 1;
    }
    std::printf("model cases: %s, %.3f V, %.0f C, pushing %.2f GHz/V, drift %+.2f MHz/K, header %.0f ns\n", argv[1],
                table.supply, table.temperature, table.supply_pushing / 1e9, table.temperature_drift / 1e6,
                table.header_time_constant / ns);
    std::fflush(stdout);

    try {
        relock();
        cold_start_with_header();
        slipping();
        temperature_ramp(10 * us);
        temperature_ramp(100 * us);
        supply_steps(10 * ns);
        supply_steps(100 * ns);
        supply_ramp();
        supply_step_after_request();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model cases: %s\n", error.what());
        return 1;
    }

    std::printf("cases_failed = %d\n", cases_failed);
    return 0;
}
