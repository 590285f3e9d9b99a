// Clock switch tests
#include "loop.hpp"
#include "tests.hpp"

using namespace check;

namespace {

constexpr double ring = 6.5e9;

model::Loop running_loop(model::Controls& controls)
{
    model::Loop loop(linear_loop(ring, 6e9, 6.2e3, 13.5e-12, 0.53e-12, 40e-6));
    loop.force_vctrl(0.35);
    controls.por_n = true;
    controls.div_rstb = true;
    controls.sel_ref = true;
    loop.apply(controls);
    loop.run_until(20e-9);
    return loop;
}

}

void add_switch_tests(Suite& suite)
{
    suite.add("switch: hands the tile between running clocks with no short pulse", [] {
        model::Controls controls;
        model::Loop loop = running_loop(controls);
        expect(loop.on_ref(), "on_ref low after two reference falling edges");

        // Move to the PLL and back
        loop.reset_tile_record();
        controls.sel_ref = false;
        loop.apply(controls);
        loop.run_until(60e-9);
        expect(!loop.on_ref(), "on_ref still high on the PLL");
        controls.sel_ref = true;
        loop.apply(controls);
        loop.run_until(100e-9);
        expect(loop.on_ref(), "on_ref low back on the reference");

        const model::TileRecord& tile = loop.tile_record();
        const double half = 0.5 / ring;
        expect(tile.shortest_high >= half - 1e-15, "high pulse of " + show(tile.shortest_high * 1e12) + " ps");
        expect(tile.shortest_low >= half - 1e-15, "low pulse of " + show(tile.shortest_low * 1e12) + " ps");
        expect_near(tile.shortest_period, 1 / ring, 1e-15, "shortest period");
    });

    suite.add("switch: a stopped PLL clock never releases its chain", [] {
        model::Controls controls;
        model::Loop loop = running_loop(controls);
        controls.sel_ref = false;
        loop.apply(controls);
        loop.run_until(60e-9);
        expect(!loop.on_ref(), "on_ref still high on the PLL");

        // Stop the ring, then ask for the reference
        controls.pd = true;
        loop.apply(controls);
        controls.sel_ref = true;
        loop.apply(controls);
        loop.reset_tile_record();
        loop.run_until(200e-9);
        expect(!loop.on_ref(), "on_ref rose with the PLL clock stopped");
        expect(loop.tile_record().rising_edges == 0, "tile clock moved with the PLL clock stopped");
    });
}
