// Mismatch die tests
#include "analysis.hpp"
#include "loop.hpp"
#include "step.hpp"
#include "tests.hpp"

#include <cstdio>

using namespace check;

namespace {

// A die with the up current 10 % above the down current and a reset delay of 50 ps
constexpr double down = 40e-6;
constexpr double up = 1.1 * down;
constexpr double reset_delay = 50e-12;
constexpr double ps = 1e-12;
constexpr double fc = 1e-15;

model::Parameters mismatched(double zero_charge_phase)
{
    model::Parameters parameters = linear_loop(6.5e9, 6e9, 6.2e3, 13.5e-12, 0.53e-12, down);
    for (int trim = 0; trim < model::trim_count; ++trim)
        parameters.pump.set_flat(trim, up, down);
    parameters.pfd_reset_delay = reset_delay;
    parameters.zero_charge_phase = zero_charge_phase;
    return parameters;
}

// Mean of div less ref over the 100 reference edges after 3 us locked at N = 26, with an extra
// steady current into vctrl
double settled_offset(const model::Parameters& parameters, double extra_current)
{
    constexpr int ratio = 26;
    const double target = ratio * parameters.reference_frequency;
    model::Loop loop(parameters);
    const double vctrl = model::vctrl_for(parameters, 14, target);
    loop.set_filter(vctrl, vctrl);
    loop.set_reference_origin(4 / target + parameters.divider_delay);
    loop.set_extra_current(extra_current);
    model::Controls controls;
    controls.por_n = true;
    controls.p = ratio / 4;
    controls.s = ratio % 4;
    controls.band = 14;
    controls.div_rstb = true;
    loop.apply(controls);
    loop.run_until(3e-6);

    // Pair each reference edge with the nearest div edge
    loop.record_edges(true);
    loop.run_until(3e-6 + 100 / parameters.reference_frequency);
    double sum = 0;
    int count = 0;
    for (double reference : loop.reference_rises) {
        double nearest = 1;
        for (double divider : loop.divider_rises)
            if (std::fabs(divider - reference) < std::fabs(nearest))
                nearest = divider - reference;
        expect(std::fabs(nearest) < 1e-9, "no div edge within 1 ns of a reference edge");
        sum += nearest;
        ++count;
    }
    expect(count >= 99, "only " + std::to_string(count) + " reference edges recorded");
    return sum / count;
}

model::DieSweep die_with(const char* name, int seed, double low, double high, double margin)
{
    model::DieSweep die{name, seed, {}};
    model::LockPoint point;
    point.ratio = 13 + seed;
    die.sweep.bandwidth.add(low, point);
    die.sweep.bandwidth.add(high, point);
    die.sweep.phase_margin.add(margin, point);
    return die;
}

}

void add_mismatch_tests(Suite& suite, const std::string& cases)
{
    suite.add("mismatch: pulse charge and correction in closed form, both signs", [] {
        // The later pulse lasts the reset delay, the earlier one the phase longer
        expect_near(model::pulse_charge(up, down, reset_delay, 0), 0.2 * fc, 1e-21, "in phase");
        expect_near(model::pulse_charge(up, down, reset_delay, 10 * ps), (44 * 60 - 40 * 50) * 1e-18, 1e-21, "div 10 ps late");
        expect_near(model::pulse_charge(up, down, reset_delay, -10 * ps), (44 * 50 - 40 * 60) * 1e-18, 1e-21, "div 10 ps early");
        expect_near(model::zero_charge_correction(up, down, reset_delay, 0), -0.2 * fc, 1e-21, "up 10 % high");
        expect_near(model::zero_charge_correction(down, up, reset_delay, 0), 0.2 * fc, 1e-21, "down 10 % high");
        expect_near(model::zero_charge_correction(up, down, reset_delay, -16 * ps), 0.44 * fc, 1e-21, "at -16 ps");
        expect_near(model::zero_charge_correction(up, down, reset_delay, 9 * ps), -0.596 * fc, 1e-21, "at +9 ps");
    });

    suite.add("mismatch: pulses alone settle with the up pulse shorter by tau (up - down) / down", [] {
        // Cancel the correction with a steady current of the same charge per cycle. With up 10 %
        // high, zero charge needs the up pulse, which lasts the reset delay, to be the later one,
        // so div comes first by 50 ps times 0.1, -5.0 ps.
        const model::Parameters parameters = mismatched(0);
        const double correction = model::zero_charge_correction(up, down, reset_delay, 0);
        const double offset = settled_offset(parameters, -correction * parameters.reference_frequency);
        std::printf("      settled at %.3f ps\n", offset / ps);
        expect_near(offset, -reset_delay * (up - down) / down, 0.2 * ps, "offset of the pulses alone");
    });

    suite.add("mismatch: a die settles at its own zero-charge phase, not the overlap again", [] {
        // A model that added the overlap to the table's phase would settle 5.0 ps earlier
        for (double phase : {0.0, -16 * ps, 9 * ps}) {
            const double offset = settled_offset(mismatched(phase), 0);
            std::printf("      zero-charge phase %.1f ps, settled at %.3f ps\n", phase / ps, offset / ps);
            expect_near(offset, phase, 0.2 * ps, "offset at a zero-charge phase of " + show(phase / ps) + " ps");
        }
    });

    suite.add("mismatch: the overlap and the correction add to the die's phase", [] {
        // The overlap puts the pulses' zero at -5.0 ps, and the correction's 0.44 fC moves the
        // down pulse's zero by 0.44 fC / 40 uA = 11.0 ps more, to -16 ps
        const double correction = model::zero_charge_correction(up, down, reset_delay, -16 * ps);
        const double overlap = -reset_delay * (up - down) / down;
        expect_near(overlap - correction / down, -16 * ps, 1e-15, "sum of the parts");
        const double offset = settled_offset(mismatched(-16 * ps), 0);
        expect_near(offset, overlap - correction / down, 0.2 * ps, "settled offset");
    });

    suite.add("mismatch: the loop pumps its trim's own currents", [cases] {
        // The table's trims are not the ideal multiples of trim 01, so a scaled trim 01 fails here
        const model::Parameters parameters = model::Parameters::read(cases + "/complete.txt");
        model::Loop loop(parameters);
        loop.set_filter(0.275, 0.275);
        model::Controls controls;
        for (int trim = 0; trim < model::trim_count; ++trim) {
            controls.trim = trim;
            loop.apply(controls);
            const double up = (parameters.pump.up[trim][0] + parameters.pump.up[trim][1]) / 2;
            const double down = (parameters.pump.down[trim][0] + parameters.pump.down[trim][1]) / 2;
            const std::string at = std::string(" at trim ") + model::trim_names[trim];
            expect_near(loop.up_current(), up, 1e-15, "up" + at);
            expect_near(loop.down_current(), down, 1e-15, "down" + at);
        }
        expect_near(parameters.pump.up[3][1], 60.05e-6, 1e-12, "trim 11 at 0.35 V");
        expect(std::fabs(parameters.pump.up[3][1] - 1.5 * parameters.pump.up[1][1]) > 1e-6, "trim 11 is trim 01 scaled");
    });

    suite.add("mismatch: a loop from a band table fails at a trim that the table lacks", [cases] {
        const model::Parameters parameters = model::Parameters::read_band(cases + "/band_table.txt");
        model::Loop loop(parameters);
        model::Controls controls;
        controls.trim = 2;
        loop.apply(controls);
        expect_error([&] { loop.up_current(); }, "no pump currents at trim 10");
    });

    suite.add("mismatch: a die's pump and phase replace the nominal die's", [cases] {
        const model::Parameters parameters = model::Parameters::read(cases + "/complete.txt");
        expect(parameters.dies.size() == 3, "dies read: " + std::to_string(parameters.dies.size()));
        const model::Parameters die = parameters.with_die(parameters.dies[2]);
        expect_near(die.pump.up_at(1, 0.20), 46e-6, 1e-12, "up at 0.20 V");
        expect_near(die.pump.down_at(1, 0.50), 42e-6, 1e-12, "down at 0.50 V");
        expect_near(die.pump.up_at(1, 0.35), 45e-6, 1e-12, "up at 0.35 V");
        expect_near(die.pump.up_at(3, 0.35), 64.8e-6, 1e-12, "up at 0.35 V, trim 11");
        expect_near(die.pump.down_at(0, 0.20), 29.25e-6, 1e-12, "down at 0.20 V, trim 00");
        expect_near(die.zero_charge_phase, -18 * ps, 1e-18, "zero-charge phase");
        expect_near(die.filter_c1, parameters.filter_c1, 0, "filter");
        expect(die.dies.empty(), "a die carries dies");
    });

    suite.add("mismatch: the worst die of each row, in both orders and on a tie", [] {
        const std::vector<model::DieSweep> forward = {die_with("nominal", 0, 8e6, 10e6, 64),
                                                      die_with("low_die", 3, 6.5e6, 9e6, 66),
                                                      die_with("high_die", 5, 9e6, 12e6, 58)};
        const std::vector<model::DieSweep> backward = {forward[2], forward[1], forward[0]};
        for (const auto* dies : {&forward, &backward}) {
            const model::WorstDies worst = model::worst_dies(*dies);
            expect(worst.lowest_bandwidth->seed == 3, "least bandwidth from seed " + std::to_string(worst.lowest_bandwidth->seed));
            expect(worst.highest_bandwidth->seed == 5, "greatest bandwidth from seed " + std::to_string(worst.highest_bandwidth->seed));
            expect(worst.least_margin->seed == 5, "least margin from seed " + std::to_string(worst.least_margin->seed));
        }
        const std::vector<model::DieSweep> tie = {die_with("nominal", 0, 8e6, 10e6, 64), die_with("low_die", 3, 8e6, 10e6, 64)};
        const model::WorstDies worst = model::worst_dies(tie);
        expect(worst.lowest_bandwidth->seed == 0 && worst.highest_bandwidth->seed == 0 && worst.least_margin->seed == 0,
               "a tie does not keep the first die");
        expect_error([] { model::worst_dies({}); }, "no die");
    });

    suite.add("mismatch: the sweep of every die takes each die's current", [cases] {
        const model::Parameters parameters = model::Parameters::read(cases + "/complete.txt");
        const std::vector<model::DieSweep> dies = model::sweep_dies(parameters);
        expect(dies.size() == 4 && dies[0].seed == 0 && dies[1].seed == 3 && dies[2].seed == 5 && dies[3].seed == 7,
               "dies out of order");

        // A straight band and a pump near 30 uA against near 41.5 uA move the crossover well apart
        expect(dies[1].sweep.bandwidth.least < dies[0].sweep.bandwidth.least, "low die is not slower");
        expect(dies[2].sweep.bandwidth.greatest > dies[0].sweep.bandwidth.greatest, "high die is not faster");
    });
}
