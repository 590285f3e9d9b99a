// Table reader tests
#include "check.hpp"
#include "table.hpp"
#include "tests.hpp"

using namespace check;
using measure::Table;

void add_table_tests(Suite& suite, const Paths& paths)
{
    const std::string cases = paths.cases + "/";

    suite.add("table: reads wrdata columns by name", [cases] {
        const Table table = Table::read(cases + "wrdata_sample.txt");
        expect(table.rows() == 4, "row count is " + std::to_string(table.rows()) + ", expected 4");
        expect_near(table.time()[1], 2e-15, 1e-24, "time of row 2");
        expect_near(table.column("v(ref)")[2], 0.7, 1e-12, "v(ref) of row 3");
        expect_near(table.column("i(vdd)")[3], -2.5e-4, 1e-15, "i(vdd) of row 4");
    });

    suite.add("table: column names ignore case", [cases] {
        const Table table = Table::read(cases + "wrdata_sample.txt");
        expect_near(table.column("V(REF)")[2], 0.7, 1e-12, "V(REF) of row 3");
    });

    suite.add("table: missing file fails", [cases] {
        expect_error([&] { Table::read(cases + "no_such_table.txt"); }, "cannot open");
    });

    suite.add("table: missing column fails", [cases] {
        const Table table = Table::read(cases + "wrdata_sample.txt");
        expect_error([&] { table.column("v(div)"); }, "no column 'v(div)'");
    });

    suite.add("table: short row fails", [cases] {
        expect_error([&] { Table::read(cases + "short_row.txt"); }, "short_row.txt:3: row has 2 fields");
    });

    suite.add("table: long row fails", [cases] {
        expect_error([&] { Table::read(cases + "long_row.txt"); }, "row has 4 fields");
    });

    suite.add("table: non-numeric field fails", [cases] {
        expect_error([&] { Table::read(cases + "non_numeric.txt"); }, "'3.5000O000e-01' in column 'v(ref)'");
    });

    suite.add("table: repeated time fails", [cases] {
        expect_error([&] { Table::read(cases + "time_repeats.txt"); }, "time_repeats.txt:4: time does not increase");
    });

    suite.add("table: time going back fails", [cases] {
        expect_error([&] { Table::read(cases + "time_backwards.txt"); }, "time does not increase");
    });

    suite.add("table: header without rows fails", [cases] {
        expect_error([&] { Table::read(cases + "header_only.txt"); }, "no rows");
    });

    suite.add("table: empty file fails", [cases] {
        expect_error([&] { Table::read(cases + "empty.txt"); }, "no header");
    });

    suite.add("table: first column other than time fails", [cases] {
        expect_error([&] { Table::read(cases + "no_time.txt"); }, "expected 'time'");
    });
}
