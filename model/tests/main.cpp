// Loop model tests
#include "check.hpp"
#include "tests.hpp"

#include <cstdio>

int check::Suite::run() const
{
    int passed = 0;
    int failed = 0;
    for (const Test& test : tests_) {
        std::printf("run   %s\n", test.name.c_str());
        std::fflush(stdout);
        std::string problem;
        try {
            test.body();
        } catch (const Failure& failure) {
            problem = failure.what();
        } catch (const std::exception& error) {
            problem = std::string("unexpected error: ") + error.what();
        }
        if (problem.empty()) {
            ++passed;
            std::printf("pass  %s\n", test.name.c_str());
        } else {
            ++failed;
            std::printf("FAIL  %s: %s\n", test.name.c_str(), problem.c_str());
        }
        std::fflush(stdout);
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: model_tests PARAMETER_TABLE CASES_DIR\n");
        return 2;
    }
    const std::string table = argv[1];
    const std::string cases = argv[2];

    check::Suite suite;
    add_parameter_tests(suite, table, cases);
    add_filter_tests(suite);
    add_divider_tests(suite);
    add_switch_tests(suite);
    add_reference_tests(suite);
    add_response_tests(suite);
    add_compare_tests(suite);
    add_analysis_tests(suite);
    add_noise_tests(suite, cases);
    add_mismatch_tests(suite, cases);
    return suite.run();
}
