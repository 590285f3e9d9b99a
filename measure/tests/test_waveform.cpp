// Edge, phase, lock, power, pulse and frequency tests
#include "check.hpp"
#include "signals.hpp"
#include "tests.hpp"
#include "waveform.hpp"

#include <algorithm>

using namespace check;
using namespace measure;
using signals::Pulse;

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

// Clock of 400 ps, high for 150 ps, 20 ps ramps, sampled every 3 ps so crossings fall between samples
struct Clock {
    std::vector<double> time = signals::time_grid(2 * ns, 3 * ps);
    std::vector<double> value =
        signals::pulse_wave(time, signals::periodic_pulses(100 * ps, 400 * ps, 150 * ps, 1.9 * ns),
                            20 * ps, 0.0, 0.7);
};

void expect_times(const std::vector<double>& actual, const std::vector<double>& expected_ps,
                  const std::string& what)
{
    expect(actual.size() == expected_ps.size(), what + ": " + std::to_string(actual.size()) +
                                                    " edges, expected " +
                                                    std::to_string(expected_ps.size()));
    for (std::size_t i = 0; i < actual.size(); ++i)
        expect_near(actual[i] / ps, expected_ps[i], 0.001, what + " edge " + std::to_string(i));
}

// Loop of 31 reference edges at 1 + 4k ns, div offset by the given phases, osc at 4 ns / ratio
struct Loop {
    std::vector<double> ref = signals::periodic_edges(1 * ns, 4 * ns, 121.5 * ns);
    std::vector<double> div;
    std::vector<double> osc;
    double stop = 124 * ns;

    Loop(int osc_ratio, double phase_ps)
    {
        for (double edge : ref)
            div.push_back(edge + phase_ps * ps);
        osc = signals::periodic_edges(4 * ns / osc_ratio, 4 * ns / osc_ratio, stop);
    }

    LockResult judge(int cycles = 20, int ratio = 26) const
    {
        LockSettings settings;
        settings.cycles = cycles;
        settings.ratio = ratio;
        return judge_lock(ref, div, osc, 0.0, stop, settings);
    }
};

// Loop whose div error moves linearly over the first ten judged cycles, with a control that
// ramps at a given rate (V/ns) from the first judged reference edge
struct Correction {
    Loop loop{26, 0.0};
    std::vector<double> time = signals::time_grid(124 * ns, 10 * ps);
    std::vector<double> control;

    Correction(double first_ps, double last_ps, double rate)
    {
        for (std::size_t k = 1; k < loop.div.size(); ++k) {
            const double share = std::min(static_cast<double>(k - 1) / 9.0, 1.0);
            loop.div[k] += (first_ps + share * (last_ps - first_ps)) * ps;
        }
        for (double t : time)
            control.push_back(0.35 + rate * std::max(t - 5 * ns, 0.0) / ns);
    }

    CorrectionResult judge(int cycles = 10) const
    {
        return judge_correction(loop.ref, loop.div, loop.osc, time, control, cycles, 26);
    }
};

}

void add_waveform_tests(Suite& suite)
{
    suite.add("edges: rising crossings of a clock", [] {
        const Clock clock;
        expect_times(edges(clock.time, clock.value, 0.35, Edge::rising),
                     {100, 500, 900, 1300, 1700}, "rising");
    });

    suite.add("edges: falling crossings of a clock", [] {
        const Clock clock;
        expect_times(edges(clock.time, clock.value, 0.35, Edge::falling),
                     {250, 650, 1050, 1450, 1850}, "falling");
    });

    suite.add("edges: interpolated at a quarter threshold", [] {
        const Clock clock;
        expect_times(edges(clock.time, clock.value, 0.175, Edge::rising), {95, 495, 895, 1295, 1695},
                     "rising at 25 %");
        expect_times(edges(clock.time, clock.value, 0.175, Edge::falling),
                     {255, 655, 1055, 1455, 1855}, "falling at 25 %");
    });

    suite.add("edges: a sample on the threshold gives one edge", [] {
        const std::vector<double> time{0, 1, 2, 3, 4};
        const std::vector<double> value{0, 0.35, 0.7, 0.35, 0};
        expect_times(edges(time, value, 0.35, Edge::rising), {1e12}, "rising");
        expect_times(edges(time, value, 0.35, Edge::falling), {3e12}, "falling");
    });

    suite.add("phase: div lagging gives positive error", [] {
        const Loop loop(26, 30.0);
        const std::vector<PhaseSample> samples = phase_errors(loop.ref, loop.div, 0.0, loop.stop);
        expect(samples.size() == 30, std::to_string(samples.size()) + " samples, expected 30");
        expect_near(samples.front().ref_time / ns, 5.0, 1e-9, "first judged reference edge (ns)");
        for (const PhaseSample& sample : samples)
            expect_near(sample.error_ps.value_or(1e9), 30.0, 1e-6, "phase error (ps)");
    });

    suite.add("phase: div leading gives negative error", [] {
        const Loop loop(26, -30.0);
        for (const PhaseSample& sample : phase_errors(loop.ref, loop.div, 0.0, loop.stop))
            expect_near(sample.error_ps.value_or(1e9), -30.0, 1e-6, "phase error (ps)");
    });

    suite.add("phase: nearest div edge within half a period", [] {
        const Loop loop(26, 2400.0);
        for (const PhaseSample& sample : phase_errors(loop.ref, loop.div, 0.0, loop.stop))
            expect_near(sample.error_ps.value_or(1e9), -1600.0, 1e-6, "phase error (ps)");
    });

    suite.add("phase: missing div edge is a missed edge", [] {
        Loop loop(26, 30.0);
        loop.div.erase(loop.div.begin() + 10);
        const std::vector<PhaseSample> samples = phase_errors(loop.ref, loop.div, 0.0, loop.stop);
        int missed = 0;
        for (const PhaseSample& sample : samples) {
            if (!sample.error_ps) {
                ++missed;
                expect_near(sample.ref_time / ns, 41.0, 1e-9, "missed reference edge (ns)");
            }
        }
        expect(missed == 1, std::to_string(missed) + " missed edges, expected 1");
    });

    suite.add("phase: edge near the table end is not judged", [] {
        Loop loop(26, 30.0);
        loop.div.pop_back();
        loop.stop = 122.5 * ns;
        const std::vector<PhaseSample> samples = phase_errors(loop.ref, loop.div, 0.0, loop.stop);
        expect(samples.size() == 29, std::to_string(samples.size()) + " samples, expected 29");
        expect_near(samples.back().ref_time / ns, 117.0, 1e-9, "last judged edge (ns)");
        expect(samples.back().error_ps.has_value(), "last judged edge missed");
    });

    suite.add("counts: oscillator edges per reference cycle", [] {
        const Loop loop(13, 0.0);
        for (int count : counts_between(loop.ref, loop.osc))
            expect(count == 13, "count is " + std::to_string(count) + ", expected 13");
    });

    suite.add("counts: interval includes its start edge only", [] {
        const std::vector<int> counts = counts_between({0.0, 1.0, 2.0}, {0.0, 0.5, 1.0, 1.5});
        expect(counts == std::vector<int>({2, 2}), "counts are not 2 and 2");
    });

    suite.add("lock: steady 3 ps lag is locked", [] {
        const LockResult lock = Loop(26, 3.0).judge();
        expect(lock.locked, "not locked");
        expect_near(lock.phase_offset_ps.value_or(1e9), 3.0, 1e-6, "phase offset (ps)");
        expect_near(lock.phase_error_max_ps.value_or(1e9), 3.0, 1e-6, "largest phase error (ps)");
        expect(lock.missed_edges == 0, "missed edges");
        expect(lock.count_min == 26 && lock.count_max == 26, "division ratio is not 26");
        expect(lock.ref_count_min == 26 && lock.ref_count_max == 26, "reference count is not 26");
        expect(lock.cycles_seen == 30, "cycles seen " + std::to_string(lock.cycles_seen) + ", expected 30");
        expect_near(lock.window_start / ns, 41.0, 1e-9, "window start (ns)");
        expect_near(lock.window_stop / ns, 121.0, 1e-9, "window stop (ns)");
    });

    suite.add("lock: steady 3 ps lead gives a negative offset", [] {
        const LockResult lock = Loop(26, -3.0).judge();
        expect(lock.locked, "not locked");
        expect_near(lock.phase_offset_ps.value_or(1e9), -3.0, 1e-6, "phase offset (ps)");
    });

    suite.add("lock: 12 ps error unlocks, either sign", [] {
        for (double error : {12.0, -12.0}) {
            Loop loop(26, 0.0);
            loop.div[25] += error * ps;
            const LockResult lock = loop.judge();
            expect(!lock.locked, "locked with a " + show(error) + " ps error");
            expect_near(lock.phase_error_max_ps.value_or(1e9), 12.0, 1e-6, "largest phase error (ps)");
        }
    });

    suite.add("lock: 9 ps error stays locked", [] {
        Loop loop(26, 0.0);
        loop.div[25] -= 9.0 * ps;
        expect(loop.judge().locked, "not locked");
    });

    suite.add("lock: judges only the last K cycles", [] {
        Loop loop(26, 0.0);
        for (int k = 1; k <= 8; ++k)
            loop.div[k] += 100.0 * ps;
        expect(loop.judge(20).locked, "not locked over 20 cycles");
        expect(!loop.judge(25).locked, "locked over 25 cycles with early errors");
    });

    suite.add("lock: wrong division ratio unlocks", [] {
        const LockResult lock = Loop(25, 0.0).judge();
        expect(!lock.locked, "locked at ratio 25 against 26");
        expect(lock.count_min == 25 && lock.count_max == 25, "division ratio is not 25");
    });

    suite.add("lock: count extremes with the long cycle first or last", [] {
        for (double shift : {1.0, -1.0}) {
            Loop loop(26, 0.0);
            loop.div[20] += shift * 4 * ns / 26;
            const LockResult lock = loop.judge();
            expect(lock.count_min == 25, "smallest count is " + std::to_string(lock.count_min.value_or(-1)));
            expect(lock.count_max == 27, "largest count is " + std::to_string(lock.count_max.value_or(-1)));
            expect(!lock.locked, "locked with a miscount");
        }
    });

    suite.add("lock: largest error magnitude in either order", [] {
        for (double sign : {1.0, -1.0}) {
            for (bool swapped : {false, true}) {
                Loop loop(26, 0.0);
                loop.div[swapped ? 25 : 15] += sign * 3.0 * ps;
                loop.div[swapped ? 15 : 25] -= sign * 7.0 * ps;
                const LockResult lock = loop.judge();
                expect_near(lock.phase_error_max_ps.value_or(1e9), 7.0, 1e-6, "largest phase error (ps)");
                expect_near(lock.phase_offset_ps.value_or(1e9), (swapped ? 0.3 : -0.7) * sign, 1e-6,
                            "phase offset over the last half (ps)");
            }
        }
    });

    suite.add("lock: settled drift stays locked, with the last half's offset", [] {
        for (double slope : {0.05, -0.05}) {
            Loop loop(26, 0.0);
            for (std::size_t k = 0; k < loop.div.size(); ++k)
                loop.div[k] += (5.0 + slope * static_cast<double>(k)) * ps;
            const LockResult lock = loop.judge();
            expect(lock.locked, "not locked with a drift of " + show(slope) + " ps a cycle");
            expect_near(lock.settling_ps.value_or(1e9), 0.5, 1e-6, "settling (ps)");
            expect_near(lock.phase_offset_ps.value_or(1e9), 5.0 + slope * 25.5, 1e-6, "phase offset (ps)");
        }
    });

    suite.add("lock: unsettled drift unlocks, either sign", [] {
        for (double slope : {0.15, -0.15}) {
            Loop loop(26, 0.0);
            for (std::size_t k = 0; k < loop.div.size(); ++k)
                loop.div[k] += (5.0 + slope * static_cast<double>(k)) * ps;
            const LockResult lock = loop.judge();
            expect(!lock.locked, "locked with a drift of " + show(slope) + " ps a cycle");
            expect_near(lock.settling_ps.value_or(1e9), 1.5, 1e-6, "settling (ps)");
            expect(lock.phase_error_max_ps.value_or(1e9) < 10.0, "drift left the tolerance");
        }
    });

    suite.add("lock: missed edge in the window unlocks", [] {
        Loop loop(26, 3.0);
        loop.div.erase(loop.div.begin() + 20);
        const LockResult lock = loop.judge();
        expect(!lock.locked, "locked with a missed edge");
        expect(lock.missed_edges == 1, std::to_string(lock.missed_edges) + " missed edges, expected 1");
        expect_near(lock.phase_offset_ps.value_or(1e9), 3.0, 1e-6, "phase offset (ps)");
    });

    suite.add("lock: too few cycles fails", [] {
        const Loop loop(26, 0.0);
        expect_error([&] { loop.judge(31); }, "judged reference cycles");
    });

    suite.add("lock: one-cycle window fails", [] {
        const Loop loop(26, 0.0);
        expect_error([&] { loop.judge(1); }, "at least two cycles");
    });

    suite.add("correction: late div shrinking with a rising control corrects", [] {
        const Correction run(20.0, 12.0, 1e-3);
        const CorrectionResult result = run.judge();
        expect(result.corrects, "does not correct");
        expect_near(result.error_first_ps.value_or(1e9), 20.0, 1e-6, "first error (ps)");
        expect_near(result.error_last_ps.value_or(1e9), 12.0, 1e-6, "last error (ps)");
        expect_near(result.control_change, 4 * 1e-3, 1e-9, "control change over the first judged cycle (V)");
        expect(result.count_min == 26 && result.count_max == 26, "division ratio is not 26");
    });

    suite.add("correction: early div shrinking with a falling control corrects", [] {
        const CorrectionResult result = Correction(-20.0, -12.0, -1e-3).judge();
        expect(result.corrects, "does not correct");
        expect(result.control_change < 0.0, "control did not fall");
    });

    suite.add("correction: control that steps with the first error and then returns corrects", [] {
        // A type-II loop's control jumps with the first correction and later falls back to its
        // settled value, below where it started, as the phase settles
        Correction run(20.0, 12.0, 0.0);
        for (std::size_t i = 0; i < run.time.size(); ++i) {
            const double t = run.time[i];
            run.control[i] = t < 5.03 * ns ? 0.35 : t < 13 * ns ? 0.354 : 0.349;
        }
        const CorrectionResult result = run.judge();
        expect(result.corrects, "does not correct");
        expect_near(result.control_change, 4e-3, 1e-9, "control change over the first judged cycle (V)");
    });

    suite.add("correction: control taken at the earlier edge of an early div", [] {
        // div 20 ps before ref: a control step between the two edges lies after the first sample
        Correction run(-20.0, -12.0, 0.0);
        for (std::size_t i = 0; i < run.time.size(); ++i)
            run.control[i] = run.time[i] < 4.99 * ns ? 0.35 : 0.347;
        const CorrectionResult result = run.judge();
        expect(result.corrects, "does not correct");
        expect_near(result.control_change, -3e-3, 1e-9, "control change over the first judged cycle (V)");
    });

    suite.add("correction: control of the wrong sign, either error", [] {
        expect(!Correction(20.0, 12.0, -1e-3).judge().corrects, "late div corrects with a falling control");
        expect(!Correction(-20.0, -12.0, 1e-3).judge().corrects, "early div corrects with a rising control");
    });

    suite.add("correction: growing error, either sign", [] {
        expect(!Correction(12.0, 20.0, 1e-3).judge().corrects, "growing late error corrects");
        expect(!Correction(-12.0, -20.0, -1e-3).judge().corrects, "growing early error corrects");
    });

    suite.add("correction: miscount does not correct", [] {
        Correction run(20.0, 12.0, 1e-3);
        run.loop.div[5] += 4 * ns / 26;
        const CorrectionResult result = run.judge();
        expect(!result.corrects, "corrects with a miscount");
        expect(result.count_min == 25 && result.count_max == 27, "miscount not seen");
    });

    suite.add("correction: the first pulse read across a drift from the start", [] {
        // div 20 ps late with a control that falls by 0.54 mV a period from the run's start, as the
        // pump settles from its initial conditions at ff, and a 1.5 mV step after the pair's later
        // edge that leaks from the ripple capacitor with 3.24 ns: over the whole first cycle the
        // drift wins, across the pulse the step does
        Correction run(20.0, 12.0, 0.0);
        for (std::size_t i = 0; i < run.time.size(); ++i) {
            const double t = run.time[i];
            const double step = t < 5.03 * ns ? 0.0 : 1.5e-3 * std::exp(-(t - 5.03 * ns) / (3.24 * ns));
            run.control[i] = 0.35 - 0.135e-3 * t / ns + step;
        }
        const CorrectionResult result = run.judge();
        expect(result.control_change < 0.0, "the whole first cycle did not fall");
        expect(result.pulse_change > 0.0, "the first pulse did not raise the control");
        expect(result.corrects, "does not correct");
    });

    suite.add("correction: pulse change of a step, less a quarter period of drift", [] {
        // Before: mean over 4.5 to 5.0 ns. After: mean over 5.52 to 6.02 ns, a period of 4 ns
        Correction run(20.0, 12.0, 0.0);
        for (std::size_t i = 0; i < run.time.size(); ++i) {
            const double t = run.time[i];
            run.control[i] = 0.35 - 0.1e-3 * t / ns + (t < 5.03 * ns ? 0.0 : 2e-3);
        }
        const CorrectionResult result = run.judge();
        expect_near(result.pulse_change, 2e-3 - 0.1e-3 * (5.77 - 4.75), 1e-7, "pulse change (V)");
        expect(result.corrects, "does not correct");
    });

    suite.add("correction: a drift alone against the first error does not correct", [] {
        Correction run(20.0, 12.0, 0.0);
        for (std::size_t i = 0; i < run.time.size(); ++i)
            run.control[i] = 0.35 - 0.135e-3 * run.time[i] / ns;
        const CorrectionResult result = run.judge();
        expect(result.pulse_change < 0.0, "a falling drift read as rising");
        expect(!result.corrects, "late div corrects with a falling drift alone");
    });

    suite.add("correction: against its twin, net of a common kick", [] {
        // A kick of +1.4 mV across the first pulse in both runs, as the pump's switching leaves at ss,
        // and a correction of 1.3 mV with the sign of each first error: div early reads +0.1 mV on its
        // own and fails, and net of the mean of the two runs it lowers the control by 1.3 mV
        const auto run = [](double first_ps, double last_ps, double correction) {
            Correction twin(first_ps, last_ps, 0.0);
            const double after = first_ps > 0.0 ? 5.03 * ns : 5.0 * ns;
            for (std::size_t i = 0; i < twin.time.size(); ++i)
                twin.control[i] = 0.35 + (twin.time[i] < after ? 0.0 : 1.4e-3 + correction);
            return twin.judge();
        };
        const CorrectionResult late = run(17.0, 2.9, 1.3e-3);
        const CorrectionResult early = run(-23.0, 5.3, -1.3e-3);
        expect(late.corrects && !early.corrects, "the kick alone should fail div early and pass div late");

        const CorrectionResult late_net = judge_against(late, early);
        const CorrectionResult early_net = judge_against(early, late);
        expect(late_net.corrects, "div late does not correct against its twin");
        expect(early_net.corrects, "div early does not correct against its twin");
        expect_near(*early_net.common_change, 1.4e-3, 1e-9, "common change (V)");
        expect_near(*early_net.net_change(), -1.3e-3, 1e-9, "div early's net change (V)");
        expect_near(*late_net.net_change(), 1.3e-3, 1e-9, "div late's net change (V)");
    });

    suite.add("correction: against its twin, a wrong sign does not correct", [] {
        // Both runs move the control the same way and by unequal steps, so the net of one of them
        // has the wrong sign whichever order they are given in
        const auto run = [](double first_ps, double step) {
            Correction twin(first_ps, first_ps / 2, 0.0);
            for (std::size_t i = 0; i < twin.time.size(); ++i)
                twin.control[i] = 0.35 + (twin.time[i] < 5.03 * ns ? 0.0 : step);
            return twin.judge();
        };
        const CorrectionResult late = run(20.0, 0.5e-3);
        const CorrectionResult early = run(-20.0, 2.0e-3);
        expect(!judge_against(late, early).corrects, "div late corrects with a net fall");
        expect(!judge_against(early, late).corrects, "div early corrects with a net rise");
    });

    suite.add("correction: a twin from the same side fails", [] {
        const CorrectionResult late = Correction(20.0, 12.0, 1e-3).judge();
        const CorrectionResult also_late = Correction(15.0, 10.0, 1e-3).judge();
        expect_error([&] { judge_against(late, also_late); }, "other side of lock");
    });

    suite.add("correction: a twin with no first error fails", [] {
        const CorrectionResult late = Correction(20.0, 12.0, 1e-3).judge();
        CorrectionResult in_phase = Correction(-20.0, -12.0, -1e-3).judge();
        in_phase.error_first_ps = 0.0;
        expect_error([&] { judge_against(late, in_phase); }, "other side of lock");
    });

    suite.add("correction: too few cycles fails", [] {
        const Correction run(20.0, 12.0, 1e-3);
        expect_error([&] { run.judge(40); }, "judged reference cycles");
    });

    suite.add("flag: counted only where it is high at the sample times", [] {
        const std::vector<double> time{0, 1, 2, 3, 4, 5, 6};
        const std::vector<double> value{0, 0.7, 0.7, 0, 0, 0.7, 0};
        expect(count_high_at(time, value, 0.35, {1.5, 2.25, 3.5, 5.0}) == 3, "three samples high");
        expect(count_high_at(time, value, 0.35, {0.25, 3.5, 5.75}) == 0, "no sample high");
    });

    suite.add("flag: sample outside the table fails", [] {
        const std::vector<double> time{0, 1, 2};
        const std::vector<double> value{0, 0.7, 0};
        expect_error([&] { count_high_at(time, value, 0.35, {2.5}); }, "outside the table");
    });

    suite.add("lock: zero ratio fails", [] {
        const Loop loop(26, 0.0);
        expect_error([&] { loop.judge(20, 0); }, "ratio");
    });

    suite.add("power: constant 1 mA at 0.7 V is 0.7 mW", [] {
        const std::vector<double> time = signals::time_grid(100 * ns, 1 * ns);
        const std::vector<double> current(time.size(), -1e-3);
        expect_near(average_power_mw(time, current, 0.7, 10 * ns, 90 * ns), 0.7, 1e-9, "power (mW)");
    });

    suite.add("power: trapezoid over a step and part segments", [] {
        const std::vector<double> time = signals::time_grid(100 * ns, 1 * ns);
        const std::vector<double> current =
            signals::corners_wave(time, {{40 * ns, -2e-3}, {60 * ns, 0.0}});
        expect_near(average_power_mw(time, current, 0.7, 0.0, 100 * ns), 0.7, 1e-9, "whole table (mW)");
        expect_near(average_power_mw(time, current, 0.7, 50.5 * ns, 100 * ns), 0.0638131313, 1e-9,
                    "from 50.5 ns (mW)");
    });

    suite.add("power: a source that absorbs gives negative power", [] {
        const std::vector<double> time = signals::time_grid(10 * ns, 1 * ns);
        const std::vector<double> current(time.size(), 2e-3);
        expect_near(average_power_mw(time, current, 0.7, 0.0, 10 * ns), -1.4, 1e-9, "power (mW)");
    });

    suite.add("power: window outside the table or reversed fails", [] {
        const std::vector<double> time = signals::time_grid(10 * ns, 1 * ns);
        const std::vector<double> current(time.size(), -1e-3);
        expect_error([&] { average_power_mw(time, current, 0.7, 5 * ns, 11 * ns); }, "outside the table");
        expect_error([&] { average_power_mw(time, current, 0.7, 6 * ns, 5 * ns); }, "is empty");
    });

    suite.add("pulses: 40 % clock", [] {
        const std::vector<double> time = signals::time_grid(2 * ns, 2 * ps);
        const std::vector<double> clock = signals::pulse_wave(
            time, signals::periodic_pulses(50 * ps, 200 * ps, 80 * ps, 1.9 * ns), 10 * ps, 0.0, 0.7);
        const PulseWidths widths = pulse_widths(time, clock, 0.35, 0.0, 2 * ns);
        expect_near(widths.min_high, 80.0, 0.001, "narrowest high (ps)");
        expect_near(widths.min_low, 120.0, 0.001, "narrowest low (ps)");
        expect(widths.high_pulses == 10 && widths.low_pulses == 9, "pulse counts are not 10 and 9");
    });

    suite.add("pulses: narrowest pulse early or late", [] {
        const std::vector<double> time = signals::time_grid(2 * ns, 2 * ps);
        std::vector<Pulse> pulses = signals::periodic_pulses(50 * ps, 200 * ps, 80 * ps, 1.9 * ns);
        for (std::size_t narrow : {std::size_t(1), std::size_t(8)}) {
            std::vector<Pulse> shaped = pulses;
            shaped[narrow].fall = shaped[narrow].rise + 30 * ps;
            shaped[9 - narrow].rise = shaped[8 - narrow].fall + 45 * ps;
            const PulseWidths widths =
                pulse_widths(time, signals::pulse_wave(time, shaped, 10 * ps, 0.0, 0.7), 0.35, 0.0, 2 * ns);
            expect_near(widths.min_high, 30.0, 0.001, "narrowest high (ps)");
            expect_near(widths.min_low, 45.0, 0.001, "narrowest low (ps)");
        }
    });

    suite.add("pulses: pulse cut by the window is not counted", [] {
        const std::vector<double> time = signals::time_grid(2 * ns, 2 * ps);
        const std::vector<double> clock = signals::pulse_wave(
            time, signals::periodic_pulses(50 * ps, 200 * ps, 80 * ps, 1.9 * ns), 10 * ps, 0.0, 0.7);
        const PulseWidths widths = pulse_widths(time, clock, 0.35, 60 * ps, 1.96 * ns);
        expect_near(widths.min_high, 80.0, 0.001, "narrowest high (ps)");
        expect_near(widths.min_low, 120.0, 0.001, "narrowest low (ps)");
    });

    suite.add("pulses: window without a whole pulse fails", [] {
        const std::vector<double> time = signals::time_grid(2 * ns, 2 * ps);
        const std::vector<double> clock = signals::pulse_wave(
            time, signals::periodic_pulses(50 * ps, 200 * ps, 80 * ps, 1.9 * ns), 10 * ps, 0.0, 0.7);
        expect_error([&] { pulse_widths(time, clock, 0.35, 60 * ps, 200 * ps); }, "no complete high pulse");
    });

    suite.add("worst: minimum in either order", [] {
        expect_near(worst_minimum({47.0, 45.5}), 45.5, 0.0, "worst of 47, 45.5");
        expect_near(worst_minimum({45.5, 47.0}), 45.5, 0.0, "worst of 45.5, 47");
        expect_error([] { worst_minimum({}); }, "no values");
    });

    suite.add("frequency: 5 GHz clock", [] {
        const std::vector<double> time = signals::time_grid(10 * ns, 2 * ps);
        const std::vector<double> clock = signals::pulse_wave(
            time, signals::periodic_pulses(50 * ps, 200 * ps, 100 * ps, 9.9 * ns), 10 * ps, 0.0, 0.7);
        expect_near(mean_frequency_ghz(time, clock, 0.35, 0.0, 10 * ns), 5.0, 1e-6, "frequency (GHz)");
    });

    suite.add("frequency: window picks 4 GHz or 5 GHz", [] {
        const std::vector<double> time = signals::time_grid(10 * ns, 2 * ps);
        std::vector<Pulse> pulses = signals::periodic_pulses(100 * ps, 250 * ps, 125 * ps, 4.9 * ns);
        for (const Pulse& pulse : signals::periodic_pulses(5.1 * ns, 200 * ps, 100 * ps, 9.8 * ns))
            pulses.push_back(pulse);
        const std::vector<double> clock = signals::pulse_wave(time, pulses, 10 * ps, 0.0, 0.7);
        expect_near(mean_frequency_ghz(time, clock, 0.35, 0.0, 4.95 * ns), 4.0, 1e-6, "early (GHz)");
        expect_near(mean_frequency_ghz(time, clock, 0.35, 5.0 * ns, 10 * ns), 5.0, 1e-6, "late (GHz)");
    });

    suite.add("frequency: fewer than two edges fails", [] {
        const std::vector<double> time = signals::time_grid(10 * ns, 2 * ps);
        const std::vector<double> clock = signals::pulse_wave(
            time, signals::periodic_pulses(50 * ps, 200 * ps, 100 * ps, 9.9 * ns), 10 * ps, 0.0, 0.7);
        expect_error([&] { mean_frequency_ghz(time, clock, 0.35, 0.1 * ns, 0.3 * ns); }, "fewer than two");
    });

    suite.add("level: halfway between low and high", [] {
        const std::vector<double> time = signals::time_grid(2 * ns, 2 * ps);
        const std::vector<double> clock = signals::pulse_wave(
            time, signals::periodic_pulses(50 * ps, 200 * ps, 100 * ps, 1.9 * ns), 10 * ps, 0.1, 0.6);
        expect_near(mid_level(time, clock, 0.0, 2 * ns), 0.35, 1e-12, "mid level (V)");
    });
}
