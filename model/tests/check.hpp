// Test runner and checks
#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Suite {
public:
    void add(const std::string& name, std::function<void()> body)
    {
        tests_.push_back({name, std::move(body)});
    }

    // Run every test, print one line each and the totals
    int run() const;

private:
    struct Test {
        std::string name;
        std::function<void()> body;
    };
    std::vector<Test> tests_;
};

inline std::string show(double value)
{
    std::ostringstream text;
    text.precision(8);
    text << value;
    return text.str();
}

inline void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

inline void expect_near(double actual, double expected, double tolerance, const std::string& what)
{
    if (!(std::fabs(actual - expected) <= tolerance))
        throw Failure(what + " is " + show(actual) + ", expected " + show(expected) + " within " +
                      show(tolerance));
}

// Expect an exception whose message contains the fragment
template <typename Body>
void expect_error(Body body, const std::string& fragment)
{
    try {
        body();
    } catch (const Failure&) {
        throw;
    } catch (const std::exception& error) {
        const std::string message = error.what();
        if (message.find(fragment) == std::string::npos)
            throw Failure("error '" + message + "' does not mention '" + fragment + "'");
        return;
    }
    throw Failure("no error, expected one mentioning '" + fragment + "'");
}

}
