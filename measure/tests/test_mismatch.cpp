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

struct Spread {
    double mean;
    double sigma;
};

Spread spread_of(const std::vector<double>& values)
{
    double sum = 0.0;
    for (double value : values)
        sum += value;
    const double mean = sum / values.size();
    double squares = 0.0;
    for (double value : values)
        squares += (value - mean) * (value - mean);
    return {mean, std::sqrt(squares / (values.size() - 1))};
}

// Build a cell of 3000 devices with 1, 4 and 16 fins in turn
std::string wide_cell()
{
    std::string netlist = "* Spread case\n.subckt wide a b\n";
    for (int i = 0; i < 3000; ++i)
        netlist += "N" + std::to_string(i) + " a b b b nmos_rvt l=20n nfin=" +
                   std::to_string(i % 3 == 0 ? 1 : i % 3 == 1 ? 4 : 16) + "\n";
    return netlist + ".ends wide\n";
}

// Read back the offsets of each fin count
std::vector<std::vector<double>> offsets_by_fins(const std::string& netlist)
{
    std::vector<std::vector<double>> groups(3);
    std::size_t position = 0;
    int index = 0;
    while ((position = netlist.find("delvtrand=", position)) != std::string::npos) {
        position += 10;
        groups[index % 3].push_back(std::strtod(netlist.c_str() + position, nullptr));
        ++index;
    }
    return groups;
}

}

void add_mismatch_tests(Suite& suite, const Paths& paths)
{
    const std::string cases = paths.cases + "/";

    suite.add("mismatch: engine gives the standard's 10000th value", [] {
        std::mt19937_64 engine;
        engine.discard(9999);
        expect(engine() == 9981545732273789042ULL, "10000th output differs");
    });

    suite.add("mismatch: first normal values of seed 7", [] {
        NormalSource normal(7);
        expect_near(normal.next(), 0.7130298338875809, 1e-12, "first value");
        expect_near(normal.next(), 1.6105563141402495, 1e-12, "second value");
        expect_near(normal.next(), 1.8610639876437929, 1e-12, "third value");
    });

    suite.add("mismatch: normal values have unit sigma", [] {
        NormalSource normal(11);
        std::vector<double> values;
        int inside = 0;
        for (int i = 0; i < 200000; ++i) {
            values.push_back(normal.next());
            inside += std::fabs(values.back()) < 1.0;
        }
        const Spread spread = spread_of(values);
        expect_near(spread.mean, 0.0, 0.01, "mean");
        expect_near(spread.sigma, 1.0, 0.01, "sigma");
        expect_near(inside / 200000.0, 0.6827, 0.005, "fraction within one sigma");
    });

    suite.add("mismatch: sigma falls as the root of nfin", [] {
        const MismatchResult result = apply_mismatch(wide_cell(), 3, 0.03);
        expect(result.devices == 3000, std::to_string(result.devices) + " devices, expected 3000");
        const std::vector<std::vector<double>> groups = offsets_by_fins(result.netlist);
        const double expected[] = {0.03, 0.015, 0.0075};
        for (int i = 0; i < 3; ++i) {
            const Spread spread = spread_of(groups[i]);
            expect(groups[i].size() == 1000, "group size is not 1000");
            expect_near(spread.sigma, expected[i], 0.08 * expected[i], "sigma of group " + std::to_string(i));
            expect_near(spread.mean, 0.0, 0.15 * expected[i], "mean of group " + std::to_string(i));
        }
    });

    suite.add("mismatch: written cell matches its known offsets", [cases] {
        const MismatchResult result = apply_mismatch(signals::read_text(cases + "cell.sp"), 7, 0.03);
        expect(result.devices == 3, std::to_string(result.devices) + " devices, expected 3");
        expect(result.netlist == signals::read_text(cases + "cell_seed7.sp"),
               "output differs from cell_seed7.sp:\n" + result.netlist);
    });

    suite.add("mismatch: same seed repeats, other seed differs", [cases] {
        const std::string cell = signals::read_text(cases + "cell.sp");
        expect(apply_mismatch(cell, 7, 0.03).netlist == apply_mismatch(cell, 7, 0.03).netlist,
               "seed 7 gave two netlists");
        expect(apply_mismatch(cell, 7, 0.03).netlist != apply_mismatch(cell, 8, 0.03).netlist,
               "seeds 7 and 8 gave the same netlist");
    });

    suite.add("mismatch: device without nfin fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "no_nfin.sp"), 1, 0.03); },
                     "line 3: device N1 has no nfin");
    });

    suite.add("mismatch: device with delvtrand fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "has_delvtrand.sp"), 1, 0.03); },
                     "already has delvtrand");
    });

    suite.add("mismatch: fractional nfin fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "fractional_nfin.sp"), 1, 0.03); },
                     "nfin=2.5, not a positive integer");
    });

    suite.add("mismatch: subcircuit without .ends fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "open_subckt.sp"), 1, 0.03); },
                     "line 2: .subckt has no .ends");
    });

    suite.add("mismatch: .ends without .subckt fails", [] {
        expect_error([] { apply_mismatch("* Stray end\nN1 a b b b nmos_rvt nfin=1\n.ends\n", 1, 0.03); },
                     "line 3: .ends without .subckt");
    });

    suite.add("mismatch: zero sigma fails", [cases] {
        expect_error([&] { apply_mismatch(signals::read_text(cases + "cell.sp"), 1, 0.0); }, "vt_sigma");
    });
}
