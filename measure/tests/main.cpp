// Measurement tests
#include "check.hpp"
#include "tests.hpp"

#include <cstdio>
#include <filesystem>

int check::Suite::run() const
{
    int passed = 0;
    int failed = 0;
    for (const Test& test : tests_) {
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
    if (argc != 4) {
        std::fprintf(stderr, "usage: measure_tests BIN_DIR CASES_DIR WORK_DIR\n");
        return 2;
    }
    const check::Paths paths{argv[1], argv[2], argv[3]};

    // Start from an empty work folder
    std::filesystem::remove_all(paths.work);
    std::filesystem::create_directories(paths.work);

    check::Suite suite;
    add_table_tests(suite, paths);
    add_waveform_tests(suite);
    add_mismatch_tests(suite, paths);
    add_tool_tests(suite, paths);
    return suite.run();
}
