// Filter tests
#include "filter.hpp"
#include "tests.hpp"

#include <cmath>

using namespace check;

namespace {

constexpr double resistance = 6.2e3;
constexpr double c1 = 13.5e-12;
constexpr double c2 = 0.53e-12;

}

void add_filter_tests(Suite& suite)
{
    suite.add("filter: pumped charge and the step across R match the closed form", [] {
        model::Filter filter(resistance, c1, c2, 0.7, 10e3);
        filter.set(0.30, 0.30);
        model::Drive drive;
        drive.current = 1e-6;

        // After 1 us the charge is I*t and the difference across R has settled to I*R*C1/(C1+C2)
        const model::Filter later = filter.advanced(1e-6, drive);
        const double charge = c1 * (later.vzero() - 0.30) + c2 * (later.vctrl() - 0.30);
        expect_near(charge, 1e-6 * 1e-6, 1e-20, "charge");
        expect_near(later.vctrl() - later.vzero(), 1e-6 * resistance * c1 / (c1 + c2), 1e-9, "step across R");

        // Steps of 1 ns give the same state as one step of 20 ns
        model::Filter stepped = filter;
        for (int i = 0; i < 20; ++i)
            stepped = stepped.advanced(1e-9, drive);
        const model::Filter whole = filter.advanced(20e-9, drive);
        expect_near(stepped.vctrl(), whole.vctrl(), 1e-12, "vctrl after 20 steps");
    });

    suite.add("filter: hold pulls vctrl to vmid with the stated time constant", [] {
        const double time_constant = 145e-9;
        const double hold = model::Filter::hold_resistance_for(time_constant, resistance, c1, c2);
        model::Filter filter(resistance, c1, c2, 0.7, hold);
        filter.set(0.20, 0.20);
        model::Drive drive;
        drive.kind = model::Drive::hold;
        drive.target = 0.35;

        // Once the fast mode has gone, each time constant divides the error by e
        const model::Filter first = filter.advanced(200e-9, drive);
        const model::Filter second = first.advanced(time_constant, drive);
        expect_near((second.vctrl() - 0.35) / (first.vctrl() - 0.35), std::exp(-1), 1e-4, "decay over one time constant");
        expect_near(filter.advanced(5e-6, drive).vctrl(), 0.35, 1e-9, "settled vctrl");
    });

    suite.add("filter: hold faster than R*C1 pulls the zero node through its own switch", [] {
        // 40 ns against R*C1 of 83.7 ns, which a switch on vctrl alone cannot reach
        const double time_constant = 40e-9;
        const double hold = model::Filter::hold_resistance_for(time_constant, resistance, c1, c2);
        model::Filter filter(resistance, c1, c2, 0.7, hold);
        filter.set(0.20, 0.20);
        model::Drive drive;
        drive.kind = model::Drive::hold;
        drive.target = 0.35;
        const model::Filter first = filter.advanced(60e-9, drive);
        const model::Filter second = first.advanced(time_constant, drive);
        expect_near((second.vzero() - 0.35) / (first.vzero() - 0.35), std::exp(-1), 1e-4, "zero node over one time constant");
        expect_near((second.vctrl() - 0.35) / (first.vctrl() - 0.35), std::exp(-1), 1e-4, "vctrl over one time constant");
        expect_near(filter.advanced(2e-6, drive).vzero(), 0.35, 1e-9, "settled zero node");
    });

    suite.add("filter: a hold time constant that is not positive fails", [] {
        expect_error([] { model::Filter::hold_resistance_for(0, resistance, c1, c2); }, "positive");
        expect_error([] { model::Filter::hold_resistance_for(-1e-9, resistance, c1, c2); }, "positive");
    });

    suite.add("filter: a pump held against a rail leaves vctrl on the rail", [] {
        model::Filter filter(resistance, c1, c2, 0.7, 10e3);
        filter.set(0.05, 0.05);
        model::Drive drive;
        drive.current = -40e-6;
        const model::Filter low = filter.advanced(100e-9, drive);
        expect_near(low.vctrl(), 0, 1e-12, "vctrl");
        expect(low.vzero() >= 0 && low.vzero() < 0.05, "vzero " + show(low.vzero()) + " outside 0 to 0.05 V");
        drive.current = 0;
        const model::Filter released = low.advanced(10e-6, drive);
        expect_near(released.vctrl(), released.vzero(), 1e-9, "vctrl after release");
    });

    suite.add("filter: vctrl left just below ground with no current returns from ground", [] {
        model::Filter filter(resistance, c1, c2, 0.7, 10e3);
        filter.set(-0.5e-3, 0.3);
        model::Drive drive;
        const model::Filter next = filter.advanced(10e-12, drive);
        expect(next.vctrl() >= 0 && next.vctrl() < 0.01, "vctrl " + show(next.vctrl()) + " outside 0 to 10 mV");
    });
}
