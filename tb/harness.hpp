// Logic testbench harness around the loop model
#pragma once

#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"
#include "loop.hpp"
#include "sync_cells.hpp"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <limits>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace harness {

constexpr double ns = 1e-9;
constexpr double us = 1e-6;
constexpr double ps = 1e-12;
constexpr double reference_period = 4 * ns;

// Half of the 20 ps aperture of a synchronizer's first flip-flop
constexpr double aperture = 10 * ps;

// The 6.5 GHz period is 153.85 ps, so the hazard check takes 153.8 ps to leave the locked
// clock itself inside the limit; the fast clocks it guards against are 138 to 141 ps.
constexpr double shortest_tile_period = 153.8 * ps;

enum Edge { ref_rising, ref_falling, div_rising, div_falling, no_edge };
constexpr int edge_kinds = 4;

enum Register { ctrl = 0, ndiv = 1, band_register = 2, trim_register = 3, status = 4, code = 5 };

struct SyncCell {
    std::string name;
    CData* stage1;
    CData* d_seen;
    bool last_d = false;
    bool old_d = false;
    double changed_at = -1;
    int votes[edge_kinds] = {0, 0, 0, 0};
};

struct Access {
    bool write;
    int address;
    int data;
    int phase = 0;
    bool done = false;
    bool error = false;
    int read_value = 0;
};

// Logic outputs that a case watches, with the time of each change
struct Trace {
    std::vector<double> locked_rises, locked_falls, hold_rises, hold_falls, pd_rises, on_ref_rises;
    std::vector<double> ref_lost_rises;
};

class Bench {
public:
    Bench(const model::Parameters& parameters, std::uint64_t seed,
          const std::function<void(model::Loop&)>& setup = nullptr)
        : loop(parameters), random_(seed), context_(new VerilatedContext), top_(new Vpll_ctrl(context_.get()))
    {
        Vpll_ctrl___024root* root = top_->rootp;
#define PORTILE_ADD_CELL(prefix) cells_.push_back({#prefix, &root->prefix##stage1, &root->prefix##d_seen});
        PORTILE_SYNC_CELLS(PORTILE_ADD_CELL)
#undef PORTILE_ADD_CELL
        if (cells_.empty())
            throw std::runtime_error("no sync_cell found in the Verilated logic");
        for (double& time : last_edge_)
            time = -1;
        loop.set_listener([this](unsigned changes) { evaluate(changes); });
        loop.set_reference_origin(1 * ns);
        if (setup)
            setup(loop);

        // Hold power-on reset for the first 20 ns, from a falling edge so that the flops take it
        top_->por_n = 1;
        top_->eval();
        por_n_ = false;
        evaluate(0);
        loop.run_until(20 * ns);
        por_n_ = true;
        evaluate(0);
    }

    model::Loop loop;
    Trace trace;
    long aperture_hits = 0;
    long wide_sets = 0;

    // Watch the reference monitor's margin while lock is declared, from the next edge on
    // The count steps on the reference's falling edge and the monitor samples it on div's rising
    // edge, so the margin is the least time from a div rise to either neighbouring fall.
    void watch_margin(bool on)
    {
        watching_margin_ = on;
        if (on)
            margin_ = std::numeric_limits<double>::infinity();
    }
    double margin() const { return margin_; }

    Vpll_ctrl& top() { return *top_; }

    void run_until(double time) { loop.run_until(time); }
    void run_for(double time) { loop.run_until(loop.time() + time); }

    // Run until a condition holds, checking every reference period, and say whether it did
    bool run_until_true(const std::function<bool()>& condition, double limit)
    {
        while (!condition()) {
            if (loop.time() >= limit)
                return false;
            loop.run_until(std::min(limit, loop.time() + reference_period));
        }
        return true;
    }

    // Register access through the APB port, a blocking call
    Access access(bool write, int address, int data)
    {
        accesses_.push_back({write, address, data});
        const double limit = loop.time() + 40 * reference_period;
        while (!accesses_.front().done) {
            if (loop.time() >= limit)
                throw std::runtime_error("APB access to address " + std::to_string(address) +
                                         " did not complete, the reference is stopped");
            loop.run_until(loop.time() + reference_period);
        }
        const Access result = accesses_.front();
        accesses_.erase(accesses_.begin());
        return result;
    }
    bool write(int address, int data) { return access(true, address, data).error; }
    int read(int address) { return access(false, address, 0).read_value; }

    // Force the band search's code register, a path that only the bench has
    // The Verilated flop is the top's band port, and the search writes it only while it runs,
    // so the forced code stands until the next search.
    void force_band(int code)
    {
        top_->band = static_cast<CData>(code & 0x7f);
        apply_outputs();
    }

private:
    std::mt19937_64 random_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> top_;
    std::vector<SyncCell> cells_;
    std::vector<Access> accesses_;
    double last_edge_[edge_kinds];
    bool por_n_ = false;
    bool watching_margin_ = false;
    double margin_ = std::numeric_limits<double>::infinity();
    double last_reference_fall_ = -1;
    double pending_div_rise_ = -1;
    model::Controls last_controls_;

    bool random_bit() { return (random_() >> 63) != 0; }

    // Drive the APB port from the reference's falling edges: setup, access, then idle
    void step_access()
    {
        top_->psel = 0;
        top_->penable = 0;
        if (accesses_.empty() || accesses_.front().done)
            return;
        Access& access = accesses_.front();
        if (access.phase == 2) {
            access.done = true;
            return;
        }
        top_->psel = 1;
        top_->penable = access.phase == 1;
        top_->pwrite = access.write;
        top_->paddr = access.address & 7;
        top_->pwdata = access.data & 0xff;
        ++access.phase;
    }

    void sample_access()
    {
        if (accesses_.empty() || accesses_.front().done || accesses_.front().phase != 2)
            return;
        accesses_.front().error = top_->pslverr;
        accesses_.front().read_value = top_->prdata;
    }

    void drive_inputs()
    {
        top_->ref_clk = loop.reference();
        top_->por_n = por_n_;
        top_->div = loop.div_logic();
        top_->wide = loop.wide();
        top_->on_ref = loop.on_ref();
    }

    // Settle a synchronizer at random wherever d moved within the aperture of its edge
    // A move caused by the logic's own outputs at an edge (clear taking wide down) comes a
    // clock-to-output later than the aperture, so it is recorded without settling.
    void settle(Edge edge, const std::vector<CData>& stage1_before, bool at_random = true)
    {
        const double now = loop.time();
        for (std::size_t i = 0; i < cells_.size(); ++i) {
            SyncCell& cell = cells_[i];
            const bool d = *cell.d_seen;

            // Learn the cell's clock from the edges at which its first flop takes d
            if (edge != no_edge && *cell.stage1 != stage1_before[i] && *cell.stage1 == cell.last_d)
                ++cell.votes[edge];
            int domain = -1;
            for (int k = 0; k < edge_kinds; ++k)
                if (cell.votes[k] >= 2 && (domain < 0 || cell.votes[k] > cell.votes[domain]))
                    domain = k;

            if (domain >= 0 && at_random) {
                // d moved just before this edge, or at it
                if (edge == domain) {
                    const bool moved_now = d != cell.last_d;
                    if (moved_now || (cell.changed_at >= 0 && now - cell.changed_at <= aperture)) {
                        const bool before = moved_now ? cell.last_d : cell.old_d;
                        const bool after = moved_now ? d : cell.last_d;
                        *cell.stage1 = random_bit() ? after : before;
                        ++aperture_hits;
                    }
                }

                // d moves just after the cell's last edge
                else if (d != cell.last_d && last_edge_[domain] >= 0 && now - last_edge_[domain] <= aperture) {
                    *cell.stage1 = random_bit() ? d : cell.last_d;
                    ++aperture_hits;
                }
            }

            if (d != cell.last_d) {
                cell.old_d = cell.last_d;
                cell.last_d = d;
                cell.changed_at = now;
            }
        }
        if (edge != no_edge)
            last_edge_[edge] = now;
    }

    void evaluate(unsigned changes)
    {
        if ((changes & model::wide_moved) && loop.wide())
            ++wide_sets;
        Edge edge = no_edge;
        if (changes & model::ref_moved)
            edge = loop.reference() ? ref_rising : ref_falling;
        else if (changes & model::div_moved)
            edge = loop.div_logic() ? div_rising : div_falling;
        if (edge == ref_falling)
            step_access();
        record_margin(edge);

        std::vector<CData> stage1_before(cells_.size());
        for (std::size_t i = 0; i < cells_.size(); ++i)
            stage1_before[i] = *cells_[i].stage1;
        drive_inputs();
        top_->eval();
        settle(edge, stage1_before);
        top_->eval();
        sample_access();

        // Hand the outputs to the analog blocks, and settle again when they move an input
        for (int pass = 0; pass < 3; ++pass) {
            apply_outputs();
            const bool wide = loop.wide();
            if (wide == static_cast<bool>(top_->wide))
                break;
            std::vector<CData> before(cells_.size());
            for (std::size_t i = 0; i < cells_.size(); ++i)
                before[i] = *cells_[i].stage1;
            drive_inputs();
            top_->eval();
            settle(no_edge, before, false);
        }
    }

    void record_margin(Edge edge)
    {
        const double now = loop.time();
        const bool counted = watching_margin_ && top_->locked;
        if (edge == ref_falling) {
            if (counted && pending_div_rise_ >= 0)
                margin_ = std::min(margin_, now - pending_div_rise_);
            pending_div_rise_ = -1;
            last_reference_fall_ = now;
        } else if (edge == div_rising) {
            if (counted && last_reference_fall_ >= 0)
                margin_ = std::min(margin_, now - last_reference_fall_);
            pending_div_rise_ = counted ? now : -1;
        }
    }

    void apply_outputs()
    {
        model::Controls controls;
        controls.por_n = por_n_;
        controls.pd = top_->pd;
        controls.hold = top_->hold;
        controls.trim = top_->trim;
        controls.band = top_->band;
        controls.p = top_->p;
        controls.s = top_->s;
        controls.div_rstb = top_->div_rstb;
        controls.sel_ref = top_->sel_ref;
        controls.clear = top_->clear;
        controls.wide_sel = top_->wide_sel;

        // Record the changes that the cases judge
        const double now = loop.time();
        auto edge = [now](bool before, bool after, std::vector<double>& rises, std::vector<double>* falls) {
            if (after && !before)
                rises.push_back(now);
            if (!after && before && falls)
                falls->push_back(now);
        };
        edge(last_locked_, top_->locked, trace.locked_rises, &trace.locked_falls);
        edge(last_controls_.hold, controls.hold, trace.hold_rises, &trace.hold_falls);
        edge(last_controls_.pd, controls.pd, trace.pd_rises, nullptr);
        edge(last_ref_lost_, top_->ref_lost, trace.ref_lost_rises, nullptr);
        edge(last_on_ref_, loop.on_ref(), trace.on_ref_rises, nullptr);
        last_locked_ = top_->locked;
        last_ref_lost_ = top_->ref_lost;
        last_on_ref_ = loop.on_ref();
        last_controls_ = controls;
        loop.apply(controls);
    }

    bool last_locked_ = false;
    bool last_ref_lost_ = false;
    bool last_on_ref_ = false;
};

// Case bookkeeping

inline int failures = 0;
inline int case_failures = 0;
inline int runs_started = 0;
inline int runs_failed = 0;

inline void check(bool condition, const std::string& what)
{
    std::printf("  %s  %s\n", condition ? "pass" : "FAIL", what.c_str());
    std::fflush(stdout);
    if (!condition) {
        ++failures;
        ++case_failures;
    }
}

inline void info(const std::string& text)
{
    std::printf("  info  %s\n", text.c_str());
    std::fflush(stdout);
}

inline std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

inline void run_case(const std::string& name, const std::function<void()>& body)
{
    std::printf("case %s\n", name.c_str());
    std::fflush(stdout);
    ++runs_started;
    case_failures = 0;
    try {
        body();
    } catch (const std::exception& error) {
        check(false, std::string("case could not run: ") + error.what());
    }
    if (case_failures > 0)
        ++runs_failed;
    std::printf("%s %s\n", case_failures == 0 ? "passed" : "FAILED", name.c_str());
    std::fflush(stdout);
}

inline model::Parameters table;
inline std::uint64_t next_seed = 1;

inline std::unique_ptr<Bench> new_bench(const std::function<void(model::Loop&)>& setup = nullptr)
{
    return std::make_unique<Bench>(table, next_seed++, setup);
}

// Reference duty cycles of the specification, as the share of a period that the reference is high
struct Duty {
    double high;
    const char* name;
};
constexpr Duty duties[] = {{0.5, "50/50"}, {0.4, "40/60"}, {0.6, "60/40"}};

inline std::unique_ptr<Bench> new_bench_at(const Duty& duty)
{
    return new_bench([duty](model::Loop& loop) { loop.set_reference_duty(duty.high); });
}

// Least time that the monitor's sample must keep from the count's step in lock
constexpr double margin_floor = 1 * ns;

// Oscillator scale that puts N times the reference at a code and vctrl
inline double scale_for(int code, double vctrl, int ratio)
{
    model::Loop probe(table);
    return ratio * table.reference_frequency / probe.oscillator().frequency(code, vctrl);
}

// Bias settling, vmid wait, search and acquisition, with margin
constexpr double lock_limit = 7.5 * us;

inline bool locked(Bench& bench) { return bench.top().locked; }

// Start from power-on reset at N, and wait for lock
inline bool start(Bench& bench, int ratio, double limit = lock_limit)
{
    if (ratio != 26)
        check(!bench.write(ndiv, ratio), "NDIV write of " + std::to_string(ratio) + " accepted");
    return bench.run_until_true([&] { return locked(bench); }, limit);
}

inline bool divider_is(Bench& bench, int ratio)
{
    return 4 * bench.top().p + bench.top().s == ratio;
}

inline double first_after(const std::vector<double>& times, double start)
{
    for (double time : times)
        if (time >= start)
            return time;
    return -1;
}

// Wait for the switch to hand the tile to the PLL, in steps of 0.1 ns
inline bool run_until_on_pll(Bench& bench, double limit)
{
    while (!bench.loop.on_pll()) {
        if (bench.loop.time() >= limit)
            return false;
        bench.loop.run_until(std::min(limit, bench.loop.time() + 0.1 * ns));
    }
    return true;
}

// Write N and return the time from the request to the hand-back, or a negative value
inline double relock_to(Bench& bench, int ratio)
{
    const double request = bench.loop.time();
    check(!bench.write(ndiv, ratio), "NDIV write of " + std::to_string(ratio) + " accepted");
    const bool ok = bench.run_until_true([&] { return locked(bench) && divider_is(bench, ratio); },
                                         request + lock_limit);
    check(ok, "lock at N = " + std::to_string(ratio) + format(" (%.3f us after the request)", (bench.loop.time() - request) / us));
    const bool handed = ok && run_until_on_pll(bench, bench.loop.time() + 0.5 * us);
    check(handed, "tile handed back to the PLL");
    return handed ? bench.loop.time() - request : -1;
}

// Ends of the control window for a lock that has drifted there
// The model holds each band's frequency above its last point at 0.50 V, so a loop settled exactly
// there has no gain above it and creeps up. The top end is taken 5 mV inside to avoid that.
constexpr double window_floor = 0.20;
constexpr double window_top = 0.495;

// Largest drift of a locked ring at a fixed code, the fine range's 4 % over 100 K and 2.8 % for a slow supply drift
constexpr double drift_budget = 0.04 + 0.028;

// Lock at N = 26, then drift the ring slowly until vctrl settles at the target
// The drift moves the ring's scale in 1000 steps over 10 us, about 0.01 % of frequency each.
// Towards the top the search's code is kept. Towards the floor the search's code leaves about 10 %
// to drift, more than a die can, so the loop closes on the fewest codes faster than the search's
// that leave at most the drift budget.
inline bool lock_at_window_end(Bench& bench, double vctrl)
{
    int forced = -1;
    if (vctrl < table.vmid) {
        const bool searched = bench.run_until_true([&] { return !bench.trace.hold_falls.empty(); }, lock_limit);
        check(searched, format("band search done at N = 26 by %.2f us", bench.loop.time() / us));
        if (!searched)
            return false;

        // Take the fewest codes faster that leave the drift within the budget
        const int searched_band = bench.top().band;
        const double scale = bench.loop.oscillator().scale();
        forced = searched_band;
        while (forced > 0 && scale_for(forced, vctrl, 26) / scale - 1 > drift_budget)
            --forced;
        const double drift = scale_for(forced, vctrl, 26) / scale - 1;
        check(drift <= drift_budget, format("drift of %+.2f %% to the target", drift * 100) +
                                         format(" within the budget of %.1f %%", drift_budget * 100));

        // Close the loop on it
        // The fall of hold is seen within a reference period, so the searched code may run closed for one cycle.
        bench.force_band(forced);
        info("band " + std::to_string(forced) + " forced as the loop closes, " + std::to_string(searched_band - forced) +
             " codes faster than the search's " + std::to_string(searched_band));
    }

    const bool ok = start(bench, 26);
    check(ok, format("locked at N = 26 by %.2f us", bench.loop.time() / us));
    if (!ok)
        return false;
    if (forced >= 0)
        check(bench.top().band == forced, "band register holds the forced code in lock");
    run_until_on_pll(bench, bench.loop.time() + 0.5 * us);
    bench.run_for(1 * us);
    const double begin = bench.loop.time();
    info(format("vctrl %.3f V before the drift", bench.loop.vctrl()));

    // Drift the ring
    const double from = bench.loop.oscillator().scale();
    const double to = scale_for(bench.top().band, vctrl, 26);
    constexpr int steps = 1000;
    for (int step = 1; step <= steps; ++step) {
        bench.loop.set_oscillator_scale(from + (to - from) * step / steps);
        bench.run_for(10 * ns);
    }
    bench.run_for(1 * us);

    const double settled = bench.loop.vctrl();
    info(format("ring drifted by %+.2f %%", (to / from - 1) * 100));
    check(std::fabs(settled - vctrl) < 0.005, format("vctrl drifted to %.3f V", settled) + format(", within 5 mV of %.3f V", vctrl));
    check(locked(bench) && first_after(bench.trace.locked_falls, begin) < 0 && bench.loop.on_pll(),
          "lock held through the drift");
    return true;
}

// Print the relock times from N = 26 to 13, and their worst as the row's figure
// A relock that did not complete has already failed its check, and leaves the row without a figure.
inline void report_relock(double search, double low, double high)
{
    const std::pair<const char*, double> times[] = {
        {"relock_search_us", search}, {"relock_low_us", low}, {"relock_high_us", high}};
    bool complete = true;
    for (const auto& [name, time] : times) {
        if (time > 0) {
            std::printf("%s = %.3f\n", name, time / us);
        } else {
            complete = false;
            info(std::string(name) + " not measured, because its relock did not complete");
        }
    }
    if (complete)
        std::printf("relock_us = %.3f\n", std::max({search, low, high}) / us);
    std::fflush(stdout);
}

// Lock at N and check what lock means
inline void check_lock(Bench& bench, int ratio)
{
    check(locked(bench), "locked at N = " + std::to_string(ratio) + format(" by %.2f us", bench.loop.time() / us));
    check(divider_is(bench, ratio), "divider set to 4P + S = " + std::to_string(4 * bench.top().p + bench.top().s));
    bench.run_for(1 * us);
    const double vctrl = bench.loop.vctrl();
    check(vctrl >= 0.20 && vctrl <= 0.50, format("vctrl %.3f V within 0.20 to 0.50 V", vctrl));
    const double error = bench.loop.frequency() / (ratio * table.reference_frequency) - 1;
    check(std::fabs(error) < 1e-4, format("ring at N times the reference within %.1e", std::fabs(error)));
    check(!bench.loop.on_ref() && !bench.top().sel_ref, "tile handed to the PLL");
    check(!bench.top().ref_lost && bench.trace.ref_lost_rises.empty(), "no lost-reference flag");
    check(!bench.top().cal_fail, "calibration not reported failed");
}

}
