// Mismatch writer tests
#include "check.hpp"
#include "mismatch.hpp"
#include "signals.hpp"
#include "tests.hpp"

#include <cmath>
#include <cstdlib>

using namespace check;
using namespace measure;

namespace {

// Build a cell of devices with 1, 4 and 16 fins in turn
std::string wide_cell()
{
    std::string netlist = "* Fin case\n.subckt wide a b\n";
    for (int i = 0; i < 30; ++i)
        netlist += "N" + std::to_string(i) + " a b b b nmos_rvt l=20n nfin=" +
                   std::to_string(i % 3 == 0 ? 1 : i % 3 == 1 ? 4 : 16) + "\n";
    return netlist + ".ends wide\n";
}

int count_of(const std::string& text, const std::string& part)
{
    int count = 0;
    for (std::size_t position = text.find(part); position != std::string::npos; position = text.find(part, position + 1))
        ++count;
    return count;
}

}

void add_mismatch_tests(Suite& suite, const Paths& paths)
{
    const std::string cases = paths.cases + "/";

    suite.add("mismatch: sigma follows each device's fins", [] {
        const MismatchResult result = apply_mismatch(wide_cell());
        expect(result.devices == 30, std::to_string(result.devices) + " devices, expected 30");
        for (int fins : {1, 4, 16}) {
            const std::string draw = "delvtrand={mismatch*agauss(0, vt_sigma/sqrt(" + std::to_string(fins) + "), 1)}";
            expect(count_of(result.netlist, draw) == 10, "devices of " + std::to_string(fins) + " fins");
        }
    });

    suite.add("mismatch: written cell matches its known lines", [cases] {
        const MismatchResult result = apply_mismatch(signals::read_text(cases + "cell.sp"));
        expect(result.devices == 3, std::to_string(result.devices) + " devices, expected 3");
        expect(result.netlist == signals::read_text(cases + "cell_mismatch.sp"),
               "output differs from cell_mismatch.sp:\n" + result.netlist);
    });

    suite.add("mismatch: device without nfin fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "no_nfin.sp")); },
                     "line 3: device N1 has no nfin");
    });

    suite.add("mismatch: device with delvtrand fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "has_delvtrand.sp")); },
                     "already has delvtrand");
    });

    suite.add("mismatch: fractional nfin fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "fractional_nfin.sp")); },
                     "nfin=2.5, not a positive integer");
    });

    suite.add("mismatch: subcircuit without .ends fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "open_subckt.sp")); },
                     "line 2: .subckt has no .ends");
    });

    suite.add("mismatch: .ends without .subckt fails", [] {
        expect_error([] { apply_mismatch("* Stray end\nN1 a b b b nmos_rvt nfin=1\n.ends\n"); },
                     "line 3: .ends without .subckt");
    });
}
