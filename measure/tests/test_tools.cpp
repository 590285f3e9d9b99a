// Command-line tool tests
#include "check.hpp"
#include "signals.hpp"
#include "tests.hpp"

#include <algorithm>
#include <filesystem>
#include <sstream>

using namespace check;
using signals::Pulse;
using signals::Run;
using signals::figure;

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

// Write a loop table once, with div offset from a 250 MHz ref, osc at 26 times ref and the
// supply current stepping from 20 mA to 10 mA at 30 ns
std::string loop_table(const Paths& paths, double phase_ps)
{
    const std::string path = paths.work + "/loop_" + std::to_string(static_cast<int>(phase_ps)) + ".txt";
    if (std::filesystem::exists(path))
        return path;

    const std::vector<double> time = signals::time_grid(124 * ns, 2 * ps);
    std::vector<Pulse> ref = signals::periodic_pulses(1 * ns, 4 * ns, 2 * ns, 121.5 * ns);
    std::vector<Pulse> div = ref;
    for (Pulse& pulse : div) {
        pulse.rise += phase_ps * ps;
        pulse.fall += phase_ps * ps;
    }
    const double period = 4 * ns / 26;
    const std::vector<Pulse> osc = signals::periodic_pulses(period, period, period / 2, 124 * ns);
    signals::write_table(path, {"time", "v(ref)", "v(div)", "v(clk_pll)", "i(vdd)"},
                         {time, signals::pulse_wave(time, ref, 20 * ps, 0.0, 0.7),
                          signals::pulse_wave(time, div, 20 * ps, 0.0, 0.7),
                          signals::pulse_wave(time, osc, 20 * ps, 0.0, 0.7),
                          signals::corners_wave(time, {{29.99 * ns, -20e-3}, {30.01 * ns, -10e-3}})});
    return path;
}

// Write a loop table at a 5 ps lag whose oscillator is a phase in cycles at 26 times ref, sampled
// every 2 ps like the other columns, with a steady 10 mA supply current
std::string phase_table(const Paths& paths)
{
    const std::string path = paths.work + "/loop_phase.txt";
    const std::vector<double> time = signals::time_grid(124 * ns, 2 * ps);
    const std::vector<Pulse> ref = signals::periodic_pulses(1 * ns, 4 * ns, 2 * ns, 121.5 * ns);
    std::vector<Pulse> div = ref;
    for (Pulse& pulse : div) {
        pulse.rise += 5 * ps;
        pulse.fall += 5 * ps;
    }
    std::vector<double> phase;
    for (double t : time)
        phase.push_back(t * 26 / (4 * ns) - 0.5);
    signals::write_table(path, {"time", "v(ref)", "v(div)", "v(phase)", "i(vdd)"},
                         {time, signals::pulse_wave(time, ref, 20 * ps, 0.0, 0.7),
                          signals::pulse_wave(time, div, 20 * ps, 0.0, 0.7), phase,
                          signals::corners_wave(time, {{0.0, -10e-3}})});
    return path;
}

// Write a loop table at a 5 ps lag with a lock-window flag column. The flag is high in the
// reference's low half in cycles 22, 25 and 29, and in its high half in cycles 23 and 27.
std::string flag_table(const Paths& paths)
{
    const std::string path = paths.work + "/loop_flag.txt";
    const std::vector<double> time = signals::time_grid(124 * ns, 2 * ps);
    const std::vector<Pulse> ref = signals::periodic_pulses(1 * ns, 4 * ns, 2 * ns, 121.5 * ns);
    std::vector<Pulse> div = ref;
    for (Pulse& pulse : div) {
        pulse.rise += 5 * ps;
        pulse.fall += 5 * ps;
    }
    std::vector<Pulse> flag;
    for (int cycle : {22, 25, 29})
        flag.push_back({ref[cycle].fall - 0.5 * ns, ref[cycle].fall + 0.5 * ns});
    for (int cycle : {23, 27})
        flag.push_back({ref[cycle].rise + 0.2 * ns, ref[cycle].rise + 1.5 * ns});
    std::sort(flag.begin(), flag.end(), [](const Pulse& a, const Pulse& b) { return a.rise < b.rise; });
    const double period = 4 * ns / 26;
    const std::vector<Pulse> osc = signals::periodic_pulses(period, period, period / 2, 124 * ns);
    signals::write_table(path, {"time", "v(ref)", "v(div)", "v(clk_pll)", "i(vdd)", "v(wide)"},
                         {time, signals::pulse_wave(time, ref, 20 * ps, 0.0, 0.7),
                          signals::pulse_wave(time, div, 20 * ps, 0.0, 0.7),
                          signals::pulse_wave(time, osc, 20 * ps, 0.0, 0.7),
                          signals::corners_wave(time, {{0.0, -10e-3}}),
                          signals::pulse_wave(time, flag, 20 * ps, 0.0, 0.7)});
    return path;
}

// Write a loop table whose div error moves from a first to a last value over ten cycles, with
// vctrl ramping at a given rate (V/ns) and a steady 10 mA supply current
std::string correction_table(const Paths& paths, const std::string& name, double first_ps, double last_ps,
                             double rate)
{
    const std::string path = paths.work + "/" + name + ".txt";
    const std::vector<double> time = signals::time_grid(60 * ns, 2 * ps);
    const std::vector<Pulse> ref = signals::periodic_pulses(1 * ns, 4 * ns, 2 * ns, 57.5 * ns);
    std::vector<Pulse> div = ref;
    for (std::size_t k = 1; k < div.size(); ++k) {
        const double share = std::min(static_cast<double>(k - 1) / 9.0, 1.0);
        const double shift = (first_ps + share * (last_ps - first_ps)) * ps;
        div[k].rise += shift;
        div[k].fall += shift;
    }
    const double period = 4 * ns / 26;
    const std::vector<Pulse> osc = signals::periodic_pulses(period, period, period / 2, 60 * ns);
    signals::write_table(path, {"time", "v(ref)", "v(div)", "v(clk_pll)", "i(vdd)", "v(vctrl)"},
                         {time, signals::pulse_wave(time, ref, 20 * ps, 0.0, 0.7),
                          signals::pulse_wave(time, div, 20 * ps, 0.0, 0.7),
                          signals::pulse_wave(time, osc, 20 * ps, 0.0, 0.7),
                          signals::corners_wave(time, {{0.0, -10e-3}}),
                          signals::corners_wave(time, {{5 * ns, 0.35}, {60 * ns, 0.35 + rate * 55}})});
    return path;
}

std::string correction_arguments(const std::string& table)
{
    return "--table " + table +
           " --ref 'v(ref)' --div 'v(div)' --osc 'v(clk_pll)' --control 'v(vctrl)' --supply-current 'i(vdd)'"
           " --vdd 0.7 --n 26";
}

std::string loop_arguments(const std::string& table)
{
    return "--table " + table +
           " --ref 'v(ref)' --div 'v(div)' --osc 'v(clk_pll)' --supply-current 'i(vdd)' --vdd 0.7";
}

// Write a 5 GHz clock table of 40 % duty, optionally with a narrow high and a narrow low pulse
std::string clock_table(const Paths& paths, const std::string& name, bool narrow)
{
    const std::string path = paths.work + "/" + name + ".txt";
    const std::vector<double> time = signals::time_grid(2 * ns, 2 * ps);
    std::vector<Pulse> pulses = signals::periodic_pulses(50 * ps, 200 * ps, 80 * ps, 1.9 * ns);
    if (narrow) {
        pulses[3].fall = pulses[3].rise + 30 * ps;
        pulses[7].rise = pulses[6].fall + 45 * ps;
    }
    signals::write_table(path, {"time", "v(clk_tile)"},
                         {time, signals::pulse_wave(time, pulses, 10 * ps, 0.0, 0.7)});
    return path;
}

void expect_failure(const Run& run, const std::string& fragment)
{
    expect(run.status != 0, "tool exited with 0, expected an error");
    expect(run.errors.find(fragment) != std::string::npos,
           "stderr does not mention '" + fragment + "': " + run.errors);
}

}

void add_tool_tests(Suite& suite, const Paths& paths)
{
    const std::string loop = paths.bin + "/loop_measure";
    const std::string correction = paths.bin + "/correction_measure";
    const std::string pulse = paths.bin + "/pulse_measure";
    const std::string frequency = paths.bin + "/freq_measure";
    const std::string mismatch = paths.bin + "/mismatch";
    const std::string work = paths.work;
    const std::string cases = paths.cases + "/";

    suite.add("loop_measure: 5 ps lag, locked at N = 26", [=] {
        const Run run = signals::run_tool(loop, work, loop_arguments(loop_table(paths, 5)) + " --n 26");
        expect(figure(run, "locked") == 1, "not locked");
        expect_near(figure(run, "phase_offset_ps"), 5.0, 0.01, "phase_offset_ps");
        expect_near(figure(run, "phase_error_max_ps"), 5.0, 0.01, "phase_error_max_ps");
        expect(figure(run, "missed_edges") == 0, "missed edges");
        expect(figure(run, "count_min") == 26 && figure(run, "count_max") == 26, "division ratio is not 26");
        expect(figure(run, "ref_count_min") == 26 && figure(run, "ref_count_max") == 26,
               "reference count is not 26");
        expect_near(figure(run, "power_mw"), 7.0, 1e-6, "power_mw over the lock window");
        expect(figure(run, "cycles") == 30, "cycles is not 30");
    });

    suite.add("loop_measure: 5 ps lead gives a negative offset", [=] {
        const Run run = signals::run_tool(loop, work, loop_arguments(loop_table(paths, -5)) + " --n 26");
        expect(figure(run, "locked") == 1, "not locked");
        expect_near(figure(run, "phase_offset_ps"), -5.0, 0.01, "phase_offset_ps");
        expect_near(figure(run, "phase_error_max_ps"), 5.0, 0.01, "phase_error_max_ps");
    });

    suite.add("loop_measure: flag counted at the reference's falling edges", [=] {
        const Run run = signals::run_tool(loop, work, loop_arguments(flag_table(paths)) + " --n 26 --flag 'v(wide)'");
        expect(figure(run, "locked") == 1, "not locked");
        expect(figure(run, "flag_cycles") == 3, "flag_cycles is not 3");
        expect_near(figure(run, "settling_ps"), 0.0, 0.01, "settling_ps");
        expect_near(figure(run, "phase_offset_ps"), 5.0, 0.01, "phase_offset_ps");
    });

    suite.add("loop_measure: oscillator edges from a phase in cycles", [=] {
        const std::string arguments = "--table " + phase_table(paths) +
                                      " --ref 'v(ref)' --div 'v(div)' --phase 'v(phase)'"
                                      " --supply-current 'i(vdd)' --vdd 0.7 --n 26";
        const Run run = signals::run_tool(loop, work, arguments);
        expect(figure(run, "locked") == 1, "not locked");
        expect(figure(run, "count_min") == 26 && figure(run, "count_max") == 26, "division ratio is not 26");
        expect(figure(run, "ref_count_min") == 26 && figure(run, "ref_count_max") == 26,
               "reference count is not 26");
        expect_near(figure(run, "phase_offset_ps"), 5.0, 0.01, "phase_offset_ps");
        const Run wrong = signals::run_tool(loop, work, "--table " + phase_table(paths) +
                                                            " --ref 'v(ref)' --div 'v(div)' --phase 'v(phase)'"
                                                            " --supply-current 'i(vdd)' --vdd 0.7 --n 25");
        expect(figure(wrong, "locked") == 0, "locked at N = 25");
    });

    suite.add("loop_measure: both or neither of --osc and --phase fails", [=] {
        const std::string table = "--table " + phase_table(paths) +
                                  " --ref 'v(ref)' --div 'v(div)' --supply-current 'i(vdd)' --vdd 0.7 --n 26";
        expect_failure(signals::run_tool(loop, work, table), "exactly one of --osc and --phase");
        expect_failure(signals::run_tool(loop, work, table + " --phase 'v(phase)' --osc 'v(phase)'"),
                       "exactly one of --osc and --phase");
    });

    suite.add("loop_measure: missing flag column fails", [=] {
        expect_failure(signals::run_tool(loop, work, loop_arguments(flag_table(paths)) + " --n 26 --flag 'v(clear)'"),
                       "no column 'v(clear)'");
    });

    suite.add("loop_measure: power over a given window", [=] {
        const Run run = signals::run_tool(loop, work, loop_arguments(loop_table(paths, 5)) +
                                                          " --n 26 --power-from 0 --power-to 60e-9");
        expect_near(figure(run, "power_mw"), 10.5, 1e-6, "power_mw from 0 to 60 ns");
    });

    suite.add("loop_measure: phase file has every judged edge", [=] {
        const std::string phase = work + "/phase.txt";
        const Run run = signals::run_tool(loop, work, loop_arguments(loop_table(paths, 5)) +
                                                          " --n 26 --phase-out " + phase);
        figure(run, "locked");
        std::istringstream lines(signals::read_text(phase));
        std::string header;
        std::getline(lines, header);
        expect(header == "time phase_error_ps", "header is '" + header + "'");
        double time = 0.0;
        double error = 0.0;
        int rows = 0;
        while (lines >> time >> error) {
            if (rows == 0) {
                expect_near(time / ns, 5.0, 1e-6, "first edge time (ns)");
                expect_near(error, 5.0, 0.01, "first phase error (ps)");
            }
            ++rows;
        }
        expect(rows == 30, std::to_string(rows) + " rows, expected 30");
    });

    suite.add("loop_measure: wrong N is not locked", [=] {
        const Run run = signals::run_tool(loop, work, loop_arguments(loop_table(paths, 5)) + " --n 25");
        expect(figure(run, "locked") == 0, "locked at N = 25");
        expect(figure(run, "count_min") == 26, "count_min is not 26");
    });

    suite.add("loop_measure: too few cycles fails", [=] {
        expect_failure(signals::run_tool(loop, work,
                                         loop_arguments(loop_table(paths, 5)) + " --n 26 --cycles 31"),
                       "judged reference cycles");
    });

    suite.add("loop_measure: threshold above the swing fails", [=] {
        expect_failure(signals::run_tool(loop, work,
                                         loop_arguments(loop_table(paths, 5)) + " --n 26 --threshold 0.8"),
                       "fewer than two reference rising edges");
    });

    suite.add("loop_measure: missing column fails", [=] {
        const std::string arguments = "--table " + loop_table(paths, 5) +
                                      " --ref 'v(ref)' --div 'v(fb)' --osc 'v(clk_pll)'"
                                      " --supply-current 'i(vdd)' --vdd 0.7 --n 26";
        expect_failure(signals::run_tool(loop, work, arguments), "no column 'v(fb)'");
    });

    suite.add("loop_measure: garbled table fails", [=] {
        expect_failure(signals::run_tool(loop, work, loop_arguments(cases + "non_numeric.txt") + " --n 26"),
                       "is not a number");
    });

    suite.add("loop_measure: missing file fails", [=] {
        expect_failure(signals::run_tool(loop, work, loop_arguments(work + "/absent.txt") + " --n 26"),
                       "cannot open");
    });

    suite.add("loop_measure: missing --n fails with usage", [=] {
        const Run run = signals::run_tool(loop, work, loop_arguments(loop_table(paths, 5)));
        expect_failure(run, "missing option --n");
        expect_failure(run, "usage: loop_measure");
    });

    suite.add("correction_measure: late div pulled in by a rising vctrl", [=] {
        const Run run = signals::run_tool(correction, work,
                                          correction_arguments(correction_table(paths, "late", 20, 12, 1e-3)));
        expect(figure(run, "corrects") == 1, "does not correct");
        expect_near(figure(run, "error_first_ps"), 20.0, 0.01, "error_first_ps");
        expect_near(figure(run, "error_last_ps"), 12.0, 0.01, "error_last_ps");
        expect_near(figure(run, "control_change_mv"), 4.0, 0.01, "control_change_mv");
        expect_near(figure(run, "pulse_change_mv"), 0.77, 0.01, "pulse_change_mv");
        expect(figure(run, "count_min") == 26 && figure(run, "count_max") == 26, "division ratio is not 26");
        expect_near(figure(run, "power_mw"), 7.0, 1e-6, "power_mw");
    });

    suite.add("correction_measure: vctrl of the wrong sign does not correct", [=] {
        const Run run = signals::run_tool(correction, work,
                                          correction_arguments(correction_table(paths, "wrong", 20, 12, -1e-3)));
        expect(figure(run, "corrects") == 0, "corrects with a falling vctrl");
        expect_near(figure(run, "control_change_mv"), -4.0, 0.01, "control_change_mv");
    });

    suite.add("correction_measure: judged against the run from the other side", [=] {
        // Both runs rise from 5 ns, div late by 2 mV a ns and div early by 1 mV a ns, so div early reads
        // a rise on its own (0.75 mV from 4.48-4.98 ns to 5.5-6.0 ns against 1.54 mV for div late), and
        // net of the two runs' mean its change is a fall of half their difference
        const std::string late = correction_table(paths, "twin_late", 20, 12, 2e-3);
        const std::string early = correction_table(paths, "twin_early", -20, -12, 1e-3);
        const Run alone = signals::run_tool(correction, work, correction_arguments(early));
        expect(figure(alone, "corrects") == 0, "div early corrects with a rising vctrl");
        const Run run = signals::run_tool(correction, work, correction_arguments(early) + " --against " + late);
        expect(figure(run, "corrects") == 1, "div early does not correct against its twin");
        expect_near(figure(run, "pulse_change_mv"), 0.75, 0.005, "pulse_change_mv");
        expect_near(figure(run, "common_change_mv"), 1.145, 0.005, "common_change_mv");
        expect_near(figure(run, "net_change_mv"), -0.395, 0.005, "net_change_mv");
        expect_failure(signals::run_tool(correction, work, correction_arguments(early) + " --against " + early),
                       "other side of lock");
        expect_failure(signals::run_tool(correction, work,
                                         correction_arguments(early) + " --against " + work + "/absent.txt"),
                       "cannot open");
    });

    suite.add("correction_measure: missing control column or --n fails", [=] {
        const std::string table = correction_table(paths, "plain", 20, 12, 1e-3);
        expect_failure(signals::run_tool(correction, work,
                                         "--table " + table + " --ref 'v(ref)' --div 'v(div)' --osc 'v(clk_pll)'"
                                         " --control 'v(zero)' --supply-current 'i(vdd)' --vdd 0.7 --n 26"),
                       "no column 'v(zero)'");
        expect_failure(signals::run_tool(correction, work,
                                         "--table " + table + " --ref 'v(ref)' --div 'v(div)' --osc 'v(clk_pll)'"
                                         " --control 'v(vctrl)' --supply-current 'i(vdd)' --vdd 0.7"),
                       "missing option --n");
    });

    suite.add("correction_measure: garbled table fails", [=] {
        expect_failure(signals::run_tool(correction, work, correction_arguments(cases + "non_numeric.txt")),
                       "is not a number");
    });

    suite.add("pulse_measure: 40 % clock", [=] {
        const Run run = signals::run_tool(
            pulse, work, "--table " + clock_table(paths, "clock", false) + " --column 'v(clk_tile)' --period-ps 200");
        expect_near(figure(run, "min_high_ps"), 80.0, 0.01, "min_high_ps");
        expect_near(figure(run, "min_low_ps"), 120.0, 0.01, "min_low_ps");
        expect_near(figure(run, "min_pulse_pct"), 40.0, 0.01, "min_pulse_pct");
    });

    suite.add("pulse_measure: worst run first or last", [=] {
        const std::string clean = clock_table(paths, "clock", false);
        const std::string narrow = clock_table(paths, "clock_narrow", true);
        for (const std::string& tables : {"--table " + clean + " --table " + narrow,
                                          "--table " + narrow + " --table " + clean}) {
            const Run run = signals::run_tool(pulse, work, tables + " --column 'v(clk_tile)' --period-ps 200");
            expect_near(figure(run, "min_high_ps"), 30.0, 0.01, "min_high_ps");
            expect_near(figure(run, "min_low_ps"), 45.0, 0.01, "min_low_ps");
            expect_near(figure(run, "min_pulse_pct"), 15.0, 0.01, "min_pulse_pct");
        }
    });

    suite.add("pulse_measure: window leaves out the narrow pulses", [=] {
        const Run run = signals::run_tool(pulse, work,
                                          "--table " + clock_table(paths, "clock_narrow", true) +
                                              " --column 'v(clk_tile)' --period-ps 200 --from 1.5e-9 "
                                              "--to 2e-9 --threshold 0.35");
        expect_near(figure(run, "min_high_ps"), 80.0, 0.01, "min_high_ps");
        expect_near(figure(run, "min_low_ps"), 120.0, 0.01, "min_low_ps");
    });

    suite.add("pulse_measure: missing file or bad period fails", [=] {
        expect_failure(signals::run_tool(pulse, work,
                                         "--table " + work + "/absent.txt --column 'v(clk_tile)' --period-ps 200"),
                       "cannot open");
        expect_failure(signals::run_tool(pulse, work,
                                         "--table " + clock_table(paths, "clock", false) +
                                             " --column 'v(clk_tile)' --period-ps 2OO"),
                       "is not a number");
    });

    suite.add("freq_measure: 5 GHz clock", [=] {
        const Run run = signals::run_tool(frequency, work,
                                          "--table " + clock_table(paths, "clock", false) + " --column 'v(clk_tile)'");
        expect_near(figure(run, "f_ghz"), 5.0, 1e-4, "f_ghz");
    });

    suite.add("freq_measure: window of a 4 GHz then 5 GHz clock", [=] {
        const std::string path = work + "/chirp.txt";
        const std::vector<double> time = signals::time_grid(10 * ns, 2 * ps);
        std::vector<Pulse> pulses = signals::periodic_pulses(100 * ps, 250 * ps, 125 * ps, 4.9 * ns);
        for (const Pulse& each : signals::periodic_pulses(5.1 * ns, 200 * ps, 100 * ps, 9.8 * ns))
            pulses.push_back(each);
        signals::write_table(path, {"time", "v(clk_pll)"},
                             {time, signals::pulse_wave(time, pulses, 10 * ps, 0.0, 0.7)});
        const Run early = signals::run_tool(frequency, work, "--table " + path +
                                                                 " --column 'v(clk_pll)' --to 4.95e-9");
        const Run late = signals::run_tool(frequency, work, "--table " + path +
                                                                " --column 'v(clk_pll)' --from 5e-9 --threshold 0.35");
        expect_near(figure(early, "f_ghz"), 4.0, 1e-4, "f_ghz up to 4.95 ns");
        expect_near(figure(late, "f_ghz"), 5.0, 1e-4, "f_ghz from 5 ns");
    });

    suite.add("freq_measure: first rising edge, not falling", [=] {
        const Run run = signals::run_tool(frequency, work,
                                          "--table " + clock_table(paths, "clock", false) + " --column 'v(clk_tile)'");
        expect_near(figure(run, "first_rise_s"), 50e-12, 0.5e-12, "first_rise_s");
        const Run late = signals::run_tool(frequency, work, "--table " + clock_table(paths, "clock", false) +
                                                                " --column 'v(clk_tile)' --from 0.3e-9");
        expect_near(figure(late, "first_rise_s"), 450e-12, 0.5e-12, "first_rise_s from 0.3 ns");
    });

    suite.add("freq_measure: missing column fails", [=] {
        expect_failure(signals::run_tool(frequency, work,
                                         "--table " + clock_table(paths, "clock", false) + " --column 'v(clk_p)'"),
                       "no column 'v(clk_p)'");
    });

    suite.add("mismatch: tool writes the known lines", [=] {
        const std::string output = work + "/cell_out.sp";
        const Run run = signals::run_tool(mismatch, work, cases + "cell.sp " + output);
        expect(figure(run, "devices") == 3, "devices is not 3");
        expect(signals::read_text(output) == signals::read_text(cases + "cell_mismatch.sp"),
               "output differs from cell_mismatch.sp");
    });

    suite.add("mismatch: tool fails on a device without nfin and writes nothing", [=] {
        const std::string output = work + "/no_nfin_out.sp";
        expect_failure(signals::run_tool(mismatch, work, cases + "no_nfin.sp " + output),
                       "no_nfin.sp: line 3: device N1 has no nfin");
        expect(!std::filesystem::exists(output), "output was written");
    });

    suite.add("mismatch: tool fails on a missing input or a stray option", [=] {
        expect_failure(signals::run_tool(mismatch, work, work + "/absent.sp " + work + "/x.sp"), "cannot open");
        expect_failure(signals::run_tool(mismatch, work, "--seed 7 " + cases + "cell.sp " + work + "/x.sp"),
                       "unknown option --seed");
    });
}
