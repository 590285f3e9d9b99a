// Logic testbench around the loop model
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
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr double ns = 1e-9;
constexpr double us = 1e-6;
constexpr double ps = 1e-12;
constexpr double reference_period = 4 * ns;

// Half of the 20 ps aperture of a synchronizer's first flip-flop
constexpr double aperture = 10 * ps;

// The 6.5 GHz period is 153.85 ps, so the hazard check takes 153.8 ps to leave the locked
// clock itself inside the limit; the fast clocks it guards against are 138 to 141 ps.
constexpr double shortest_tile_period = 153.8 * ps;

enum Edge { ref_rising, ref_falling, div_falling, no_edge };

enum Register { ctrl = 0, ndiv = 1, band_register = 2, trim_register = 3, status = 4, code = 5 };

struct SyncCell {
    std::string name;
    CData* stage1;
    CData* d_seen;
    bool last_d = false;
    bool old_d = false;
    double changed_at = -1;
    int votes[3] = {0, 0, 0};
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
    Bench(const model::Parameters& parameters, std::uint64_t seed)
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

private:
    std::mt19937_64 random_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> top_;
    std::vector<SyncCell> cells_;
    std::vector<Access> accesses_;
    double last_edge_[3];
    bool por_n_ = false;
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
            for (int k = 0; k < 3; ++k)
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
        else if ((changes & model::div_moved) && !loop.div_logic())
            edge = div_falling;
        if (edge == ref_falling)
            step_access();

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

int failures = 0;
int case_failures = 0;

void check(bool condition, const std::string& what)
{
    std::printf("  %s  %s\n", condition ? "pass" : "FAIL", what.c_str());
    std::fflush(stdout);
    if (!condition) {
        ++failures;
        ++case_failures;
    }
}

void info(const std::string& text)
{
    std::printf("  info  %s\n", text.c_str());
    std::fflush(stdout);
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

void run_case(const std::string& name, const std::function<void()>& body)
{
    std::printf("case %s\n", name.c_str());
    std::fflush(stdout);
    case_failures = 0;
    try {
        body();
    } catch (const std::exception& error) {
        check(false, std::string("case could not run: ") + error.what());
    }
    std::printf("%s %s\n", case_failures == 0 ? "passed" : "FAILED", name.c_str());
    std::fflush(stdout);
}

model::Parameters table;
std::uint64_t next_seed = 1;

std::unique_ptr<Bench> new_bench()
{
    return std::make_unique<Bench>(table, next_seed++);
}

// Oscillator scale that puts N times the reference at a code and vctrl
double scale_for(int code, double vctrl, int ratio)
{
    model::Loop probe(table);
    return ratio * table.reference_frequency / probe.oscillator().frequency(code, vctrl);
}

// Bias settling, vmid wait, search and acquisition, with margin
constexpr double lock_limit = 7.5 * us;

bool locked(Bench& bench) { return bench.top().locked; }

// Start from power-on reset at N, and wait for lock
bool start(Bench& bench, int ratio, double limit = lock_limit)
{
    if (ratio != 26)
        check(!bench.write(ndiv, ratio), "NDIV write of " + std::to_string(ratio) + " accepted");
    return bench.run_until_true([&] { return locked(bench); }, limit);
}

bool divider_is(Bench& bench, int ratio)
{
    return 4 * bench.top().p + bench.top().s == ratio;
}

double first_after(const std::vector<double>& times, double start)
{
    for (double time : times)
        if (time >= start)
            return time;
    return -1;
}

// Lock at N and check what lock means
void check_lock(Bench& bench, int ratio)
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

// Cases

void cold_start_every_n()
{
    for (int ratio = 13; ratio <= 26; ++ratio) {
        run_case("cold start and lock at N = " + std::to_string(ratio), [ratio] {
            auto bench = new_bench();
            const bool ok = start(*bench, ratio);
            info(format("lock at %.2f us", bench->loop.time() / us) + ", band " + std::to_string(bench->top().band));
            check(ok, "lock within " + format("%.1f us of power-on reset", lock_limit / us));
            check_lock(*bench, ratio);
        });
    }
}

void band_edges()
{
    // Step the target by 0.5 % from 3 % below band 14's centre to 3 % above it
    const double centre = scale_for(14, table.vmid, 26);
    for (int step = -6; step <= 6; ++step) {
        const double shift = 0.005 * step;
        run_case(format("target %+.1f %% from band 14 at vmid", shift * 100), [=] {
            auto bench = new_bench();
            bench->loop.set_oscillator_scale(centre / (1 + shift));
            const bool ok = start(*bench, 26);
            check(ok, "lock within " + format("%.1f us", lock_limit / us));
            info("band " + std::to_string(bench->top().band));
            check_lock(*bench, 26);
        });
    }
}

void end_codes()
{
    struct Target {
        int code;
        double vctrl;
    } targets[] = {{0, 0.3505}, {0, 0.45}, {1, 0.3505}, {126, 0.3505}, {127, 0.3505}, {127, 0.25}};
    for (const Target& target : targets) {
        run_case("target in code " + std::to_string(target.code) + format(" at %.2f V", target.vctrl), [target] {
            auto bench = new_bench();
            bench->loop.set_oscillator_scale(scale_for(target.code, target.vctrl, 26));
            const bool ok = start(*bench, 26);
            check(ok, "lock within " + format("%.1f us", lock_limit / us));
            const int band = bench->top().band;
            check(std::abs(band - target.code) <= 1, "band " + std::to_string(band) + " next to the target's code");
            check_lock(*bench, 26);
        });
    }

    run_case("target beyond the fastest band: calibration fails", [] {
        auto bench = new_bench();
        bench->loop.set_oscillator_scale(scale_for(0, 0.50, 26) / 1.12);
        const bool ok = start(*bench, 26, lock_limit + 2 * us);
        check(!ok && bench->trace.locked_rises.empty(), "lock never reported");
        check(bench->top().cal_fail, "calibration reported failed");
        check((bench->read(status) & 0x02) != 0, "STATUS reads CAL_FAIL");
        check(bench->loop.on_ref() && bench->top().sel_ref, "tile stays on the reference");
        const model::TileRecord& tile = bench->loop.tile_record();
        check(tile.shortest_period > 3.9 * ns, format("tile never faster than the reference (%.3f ns)", tile.shortest_period / ns));
    });
}

void divider_offsets()
{
    for (int offset_ps : {-300, -200, -100, 0, 100, 200, 300}) {
        run_case("div offset " + std::to_string(offset_ps) + " ps, lock held 20 us", [offset_ps] {
            auto bench = new_bench();
            bench->loop.set_divider_offset(offset_ps * ps);
            const bool ok = start(*bench, 26);
            check(ok, "lock within " + format("%.1f us", lock_limit / us));
            const double start_time = bench->loop.time();
            bench->run_for(20 * us);
            check(locked(*bench) && first_after(bench->trace.locked_falls, start_time) < 0, "lock held for 20 us");
            check(!bench->top().ref_lost && bench->trace.ref_lost_rises.empty(), "no lost-reference flag");
            check(!bench->loop.on_ref(), "tile stays on the PLL");
            info("synchronizer samples settled at random: " + std::to_string(bench->aperture_hits));
        });
    }

    // A static phase error from a leak on the filter shows whether the flag is read
    struct Leak {
        double error_ps;
        bool wide;
        bool lockable;
    } leaks[] = {{30, false, true},  {-30, false, true}, {100, false, false}, {-100, false, false},
                 {300, false, false}, {-300, false, false}, {300, true, true},  {-300, true, true}};
    for (const Leak& leak : leaks) {
        run_case(format("static error %+.0f ps", leak.error_ps) + (leak.wide ? ", wide window" : ", narrow window"),
                 [leak] {
                     auto bench = new_bench();
                     if (leak.wide)
                         check(!bench->write(ctrl, 0x05), "CTRL write of WIDE_SEL accepted");
                     bench->loop.set_extra_current(-leak.error_ps * ps * table.pump_up_current / reference_period);
                     const bool ok = start(*bench, 26, lock_limit + 2 * us);
                     if (leak.lockable) {
                         check(ok, "lock with the flag clear");
                         bench->run_for(5 * us);
                         check(locked(*bench), "lock held for 5 us");
                     } else {
                         check(!ok && bench->trace.locked_rises.empty(), "lock never reported with the flag set");
                     }
                 });
    }
}

// Stop the reference from one edge for a time, and follow the loss and the relock
void lost_reference(int ratio, double gap, bool at_floor)
{
    std::string name = format("reference lost for %.0f ns", gap / ns) + " at N = " + std::to_string(ratio);
    if (at_floor)
        name += ", locked at 0.20 V";
    run_case(name, [=] {
        auto bench = new_bench();
        check(!bench->write(trim_register, 0x02), "TRIM write of x1.25 accepted");
        int band = -1;
        if (at_floor) {
            // Override the band to one that locks at the window's floor
            band = 14;
            bench->loop.set_oscillator_scale(scale_for(band, 0.20, ratio));
            check(!bench->write(band_register, band), "BAND write accepted");
            check(!bench->write(ctrl, 0x09), "CTRL write of BAND_OVERRIDE accepted");
        }
        check(start(*bench, ratio), "locked before the loss");
        bench->run_for(1 * us);
        if (at_floor)
            info(format("vctrl %.3f V before the loss", bench->loop.vctrl()));

        // Stop the reference
        const double stop = std::ceil(bench->loop.time() / reference_period) * reference_period + 1 * ns + 0.5 * ns;
        bench->loop.stop_reference(stop, stop + gap);
        bench->loop.reset_tile_record();
        bench->run_until(stop + gap);
        const double hold = first_after(bench->trace.hold_rises, stop);
        check(hold >= 0 && hold - stop <= 50 * ns,
              hold >= 0 ? format("hold within 50 ns (%.1f ns)", (hold - stop) / ns) : "hold within 50 ns (hold never rose)");
        const model::TileRecord parked = bench->loop.tile_record();
        const bool parked_low = !bench->loop.tile() && parked.last_rise < stop + std::min(gap, 60 * ns);
        check(parked_low, format("tile parked low (last rise %.1f ns after the stop)", (parked.last_rise - stop) / ns));

        // Relock after the return
        const bool ok = bench->run_until_true([&] { return locked(*bench); }, bench->loop.time() + lock_limit);
        check(ok, format("relock after the return (%.2f us)", (bench->loop.time() - stop - gap) / us));
        check(divider_is(*bench, ratio), "relock at the stored N = " + std::to_string(ratio));
        check(bench->top().trim == 2, "trim kept at x1.25");
        if (at_floor)
            check(bench->top().band == band, "band override kept");
        check(bench->top().ref_lost, "sticky lost-reference bit set");
        check((bench->read(status) & 0x08) != 0, "STATUS reads REF_LOST");
        check(!bench->write(status, 0x08) && !(bench->read(status) & 0x08), "REF_LOST clears on a write of 1");
        bench->run_for(0.5 * us);
        const model::TileRecord& tile = bench->loop.tile_record();
        check(tile.shortest_period >= shortest_tile_period,
              format("no tile period shorter than 153.8 ps (shortest %.1f ps)", tile.shortest_period / ps));
        info(format("shortest tile high %.1f ps", tile.shortest_high / ps) +
             format(", low %.1f ps", tile.shortest_low / ps));
    });
}

void lost_references()
{
    lost_reference(26, 50 * ns, false);
    lost_reference(26, 200 * ns, false);
    lost_reference(26, 2 * us, false);
    lost_reference(13, 1 * us, false);
    lost_reference(26, 2 * us, true);
}

// Pin vctrl with the ring off by a fraction, and see that lock is never kept
void slips()
{
    for (bool wide : {false, true}) {
        for (int ratio : {13, 26}) {
            for (double off : {0.005, 0.01, 0.02, 0.03}) {
                const std::string setting = wide ? ", wide window" : ", narrow window";
                // The flag rule's 128 cycles and the two cycles of the flag's synchronizer
                const double clear_limit = 130 * reference_period;

                // Pinned from the start in an overridden band
                run_case(format("pinned %.1f %% off", off * 100) + " at N = " + std::to_string(ratio) + setting, [=] {
                    auto bench = new_bench();
                    const int band = ratio == 26 ? 14 : 64;
                    bench->loop.set_oscillator_scale((1 + off) * scale_for(band, table.vmid, ratio));
                    bench->loop.force_vctrl(table.vmid);
                    check(!bench->write(band_register, band), "BAND write accepted");
                    check(!bench->write(ctrl, wide ? 0x0d : 0x09), "CTRL write accepted");
                    start(*bench, ratio, lock_limit);
                    const auto& rises = bench->trace.locked_rises;
                    const auto& falls = bench->trace.locked_falls;
                    if (rises.empty()) {
                        check(true, "never reported locked");
                    } else {
                        const double held = (falls.empty() ? bench->loop.time() : falls.front()) - rises.front();
                        check(held <= clear_limit, format("lock cleared within %.2f us", clear_limit / us) +
                                                       format(" (held %.2f us)", held / us));
                    }
                });

                // Locked, then pinned and pushed off
                run_case(format("locked, then pinned %.1f %% off", off * 100) + " at N = " + std::to_string(ratio) + setting,
                         [=] {
                             auto bench = new_bench();
                             if (wide)
                                 check(!bench->write(ctrl, 0x05), "CTRL write of WIDE_SEL accepted");
                             check(start(*bench, ratio), "locked before the pin");
                             bench->run_for(0.5 * us);
                             const double pinned = bench->loop.time();
                             bench->loop.force_vctrl(bench->loop.vctrl());
                             bench->loop.set_oscillator_scale(1 + off);
                             bench->run_for(clear_limit + 0.5 * us);
                             const double cleared = first_after(bench->trace.locked_falls, pinned);
                             check(cleared >= 0 && cleared - pinned <= clear_limit,
                                   format("lock cleared within %.2f us", clear_limit / us) +
                                       format(" (%.2f us)", (cleared - pinned) / us));
                             check(bench->top().sel_ref, "tile sent back to the reference");
                         });
            }
        }
    }

    run_case("phase error out of the window for 0.25 us rides through", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        bench->run_for(1 * us);
        const double begin = bench->loop.time();
        bench->loop.set_extra_current(-200 * ps * table.pump_up_current / reference_period);
        const long sets_before = bench->wide_sets;
        bench->run_for(0.25 * us);
        bench->loop.set_extra_current(0);
        bench->run_for(2 * us);
        const long flagged = bench->wide_sets - sets_before;
        info("reference cycles with the flag set: " + std::to_string(flagged));
        check(flagged > 30, "phase error left the window");
        check(locked(*bench) && first_after(bench->trace.locked_falls, begin) < 0, "lock kept");
    });
}

void power_down()
{
    run_case("power-down request in lock", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        bench->run_for(0.5 * us);
        const double request = bench->loop.time();
        check(!bench->write(ctrl, 0x00), "CTRL write of EN = 0 accepted");
        const bool down = bench->run_until_true([&] { return bench->top().pd; }, request + 1 * us);
        check(down, "pd raised");
        const double on_ref = first_after(bench->trace.on_ref_rises, request);
        const double pd = first_after(bench->trace.pd_rises, request);
        check(on_ref >= 0 && pd > on_ref, format("tile on the reference before pd (%.0f ns before)", (pd - on_ref) / ns));
        bench->loop.reset_tile_record();
        bench->run_for(1 * us);
        const model::TileRecord& tile = bench->loop.tile_record();
        check(!bench->loop.ring_running() && tile.rising_edges >= 240 && tile.shortest_period > 3.9 * ns,
              "tile runs on the reference with the ring stopped");
        check(!bench->top().locked, "lock cleared");
    });

    run_case("power-down request during a loss of the reference", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        bench->run_for(0.5 * us);
        check(!bench->write(ctrl, 0x00), "CTRL write of EN = 0 accepted");
        const double stop = bench->loop.time() + 0.5 * ns;
        bench->loop.stop_reference(stop, stop + 1 * us);
        bench->loop.reset_tile_record();
        bench->run_until(stop + 1 * us);
        check(bench->top().pd && !bench->loop.ring_running(), "pd raised during the loss");
        const model::TileRecord parked = bench->loop.tile_record();
        check(!bench->loop.tile() && parked.last_rise < stop + 100 * ns, "tile parked low");
        bench->loop.reset_tile_record();
        bench->run_for(1 * us);
        const model::TileRecord& tile = bench->loop.tile_record();
        check(bench->top().pd, "still powered down after the return");
        check(bench->loop.on_ref() && tile.rising_edges >= 200 && tile.shortest_period > 3.9 * ns,
              "tile runs on the reference after the return");
    });
}

void relock_requests()
{
    run_case("new N written during the band search", [] {
        auto bench = new_bench();
        bench->run_until(3.0 * us);
        check(!bench->top().locked && bench->top().hold, "search in progress at 3.0 us");
        check(!bench->write(ndiv, 18), "NDIV write of 18 accepted");
        const bool ok = bench->run_until_true([&] { return locked(*bench); }, bench->loop.time() + lock_limit);
        check(ok, "lock after the write");
        check_lock(*bench, 18);
    });

    run_case("new N written during acquisition", [] {
        auto bench = new_bench();
        const bool acquiring = bench->run_until_true([&] { return !bench->trace.hold_falls.empty(); }, lock_limit);
        check(acquiring, "acquisition started");
        check(!bench->top().locked, "not locked yet");
        check(!bench->write(ndiv, 15), "NDIV write of 15 accepted");
        const bool ok = bench->run_until_true([&] { return locked(*bench) && divider_is(*bench, 15); },
                                              bench->loop.time() + lock_limit);
        check(ok, "lock at the new N after the write");
        check_lock(*bench, 15);
    });

    run_case("voltage-scaling request while locked", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        bench->run_for(0.5 * us);
        const double request = bench->loop.time();
        check(!bench->write(ctrl, 0x03), "CTRL write of VSCALE accepted");
        check((bench->read(ctrl) & 0x02) == 0, "VSCALE reads 0");
        const bool ok = bench->run_until_true([&] { return locked(*bench) && !bench->trace.hold_falls.empty() &&
                                                           bench->trace.hold_falls.back() > request; },
                                              request + 2 * lock_limit);
        const double to_ref = first_after(bench->trace.on_ref_rises, request);
        const double hold = first_after(bench->trace.hold_rises, request);
        const double release = first_after(bench->trace.hold_falls, request);
        check(to_ref >= 0 && hold >= to_ref, "tile on the reference before the loop is held");
        check(hold >= 0 && release - hold >= 1.0 * us, format("loop held %.2f us, at least the 1.0 us wait", (release - hold) / us));
        check(ok, format("lock again (%.2f us after the request)", (bench->loop.time() - request) / us));
        check_lock(*bench, 26);
    });

    run_case("register access to an unused address", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked");
        std::vector<int> before;
        for (int address = 0; address < 6; ++address)
            before.push_back(bench->read(address));
        const int p = bench->top().p;
        const int s = bench->top().s;
        check(bench->write(6, 0x01), "write to address 6 sets pslverr");
        check(bench->write(7, 0xff), "write to address 7 sets pslverr");
        const Access read6 = bench->access(false, 6, 0);
        const Access read7 = bench->access(false, 7, 0);
        check(read6.error && read6.read_value == 0 && read7.error && read7.read_value == 0,
              "reads of addresses 6 and 7 return 0 with pslverr");
        check(bench->write(ndiv, 27), "NDIV write of 27 sets pslverr");
        std::vector<int> after;
        for (int address = 0; address < 6; ++address)
            after.push_back(bench->read(address));
        check(before == after, "registers unchanged");
        bench->run_for(1 * us);
        check(locked(*bench) && bench->trace.locked_falls.empty() && bench->top().p == p && bench->top().s == s,
              "loop unchanged and still locked");
    });
}

void relock_time()
{
    run_case("step from N = 26 to N = 13 with the band search", [] {
        auto bench = new_bench();
        check(start(*bench, 26), "locked at N = 26");
        bench->run_for(1 * us);
        const double request = bench->loop.time();
        check(!bench->write(ndiv, 13), "NDIV write of 13 accepted");
        const bool ok = bench->run_until_true([&] { return locked(*bench) && divider_is(*bench, 13); },
                                              request + lock_limit);
        check(ok, "lock at N = 13");
        const double relock = bench->loop.time() - request;
        std::printf("relock_us = %.3f\n", relock / us);
        bench->run_until_true([&] { return !bench->loop.on_ref(); }, bench->loop.time() + 0.5 * us);
        info(format("tile handed back %.3f us after the write", (bench->loop.time() - request) / us));
        check_lock(*bench, 13);
    });
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMETER_TABLE\n");
        return 2;
    }
    try {
        table = model::Parameters::read(argv[1]);
    } catch (const std::exception& error) {
        std::printf("logic bench: %s\n", error.what());
        std::printf("failures = 1\n");
        return 1;
    }

    cold_start_every_n();
    band_edges();
    end_codes();
    divider_offsets();
    lost_references();
    slips();
    power_down();
    relock_requests();
    relock_time();

    // Report failed checks as the figure, and keep the exit status for a bench that could not run
    std::printf("failures = %d\n", failures);
    return 0;
}
