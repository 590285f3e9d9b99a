// Event-driven loop model
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

// Cycles of the prescaler while div is high, and before the first div after reset
constexpr int prescaler_cycle = 4;

// Reference cycles after hold falls that carry the release's net charge
constexpr int release_cycles = 10;

}

double pulse_charge(double up, double down, double reset_delay, double phase)
{
    return up * (reset_delay + std::max(phase, 0.0)) - down * (reset_delay + std::max(-phase, 0.0));
}

double zero_charge_correction(double up, double down, double reset_delay, double zero_charge_phase)
{
    return -pulse_charge(up, down, reset_delay, zero_charge_phase);
}

Loop::Loop(const Parameters& parameters)
    : parameters_(parameters),
      hold_resistance_(Filter::hold_resistance_for(parameters.hold_time_constant, parameters.filter_resistance,
                                                   parameters.filter_c1, parameters.filter_c2)),
      filter_(parameters.filter_resistance, parameters.filter_c1, parameters.filter_c2, parameters.supply,
              hold_resistance_),
      oscillator_(parameters.bands, parameters.vco_ratio_at_zero, parameters.supply)
{
    filter_.set(parameters.vmid, parameters.vmid);
    set_divider_offset(0);

    // Scale the pushing and the drift to shares of 6.5 GHz, where they were measured
    const double measured_at = 6.5e9;
    oscillator_.set_sensitivities(parameters.supply_pushing / measured_at, parameters.temperature_drift / measured_at);
    oscillator_.set_header_settling(parameters.header_time_constant, 0);
}

// Supply and temperature profiles

void Profile::add(double time, double value)
{
    if (!points_.empty() && time < points_.back().first)
        throw std::runtime_error("profile points must come in time order");
    points_.push_back({time, value});
}

void Profile::ramp(double start, double duration, double target)
{
    const double from = at(start);
    add(start, from);
    add(start + duration, target);
}

double Profile::at(double time) const
{
    if (points_.empty())
        return 0;
    if (time <= points_.front().first)
        return points_.front().second;
    for (std::size_t i = 1; i < points_.size(); ++i) {
        const auto& [t1, v1] = points_[i];
        if (time < t1) {
            const auto& [t0, v0] = points_[i - 1];
            return t1 > t0 ? v0 + (v1 - v0) * (time - t0) / (t1 - t0) : v1;
        }
    }
    return points_.back().second;
}

void Loop::set_divider_offset(double offset)
{
    // A copy of div cannot come before the oscillator edge, so a large early offset
    // delays the PFD's copy instead, which only adds to the loop's latency.
    divider_offset_ = offset;
    const double extra = std::max(0.0, -(parameters_.divider_delay + offset));
    pfd_delay_ = parameters_.divider_delay + extra;
    logic_delay_ = parameters_.divider_delay + offset + extra;
}

void Loop::force_vctrl(double vctrl)
{
    forced_ = true;
    forced_vctrl_ = vctrl;
}

void Loop::set_pump_currents(double up, double down)
{
    for (int trim = 0; trim < trim_count; ++trim)
        parameters_.pump.set_flat(trim, up, down);
    up_scale_ = down_scale_ = 1;
}

// Scale both currents so that (up - down)/mean at trim 01 and the window's centre is the worst seed's
void Loop::use_worst_pump_mismatch(bool on)
{
    up_scale_ = down_scale_ = 1;
    if (!on)
        return;
    const double target = parameters_.pump_mismatch_worst;
    const double up = parameters_.pump.up[nominal_trim][1];
    const double down = parameters_.pump.down[nominal_trim][1];
    const double share = (target * (up + down) / 2 - (up - down)) / (up + down - target * (up - down) / 2);
    up_scale_ = 1 + share;
    down_scale_ = 1 - share;
}

double Loop::up_current() const
{
    return up_scale_ * parameters_.pump.up_at(controls_.trim & 3, filter_.vctrl());
}

double Loop::down_current() const
{
    return down_scale_ * parameters_.pump.down_at(controls_.trim & 3, filter_.vctrl());
}

Conditions Loop::conditions_at(double time) const
{
    Conditions conditions;
    conditions.supply_change = supply_change_.at(time);
    conditions.temperature_change = temperature_change_.at(time);
    conditions.since_power_up = time - power_up_;
    return conditions;
}

double Loop::ring_frequency(double time, double vctrl) const
{
    return oscillator_.frequency(controls_.band, vctrl) * oscillator_.factor(conditions_at(time));
}

double Loop::frequency() const
{
    return ring_frequency(time_, filter_.vctrl());
}

// Outputs of the logic

void Loop::apply(const Controls& next)
{
    const Controls previous = controls_;
    controls_ = next;

    // Reset the switch with power-on reset
    switch_.set_reset(!next.por_n);
    update_tile();

    // Stop or restart the ring and divider
    if (next.pd && !previous.pd) {
        stop_divider();
    }
    if (!next.pd && previous.pd) {
        phase_left_ = 0.5;
        if (next.div_rstb)
            start_divider();
    }
    if (!next.div_rstb && previous.div_rstb)
        stop_divider();
    if (next.div_rstb && !previous.div_rstb && !next.pd)
        start_divider();

    // Pump the measured net charge for the first ten reference cycles after hold falls
    if (previous.hold && !next.hold)
        release_end_ = time_ + release_cycles / parameters_.reference_frequency;

    // Clear the lock window's flag on the rising edge of clear
    if (next.clear && !previous.clear)
        wide_ = false;
}

// Reference

bool Loop::reference_stopped(double time) const
{
    for (const auto& gap : reference_gaps_)
        if (time >= gap.first && time < gap.second)
            return true;
    return false;
}

void Loop::set_reference_duty(double high_share)
{
    if (!(high_share > 0 && high_share < 1))
        throw std::runtime_error("reference duty must lie between 0 and 1");
    reference_duty_ = high_share;
}

double Loop::next_reference_time() const
{
    const double period = 1 / parameters_.reference_frequency;
    const double cycle = static_cast<double>(next_reference_index_ / 2);
    const double offset = next_reference_index_ % 2 == 0 ? 0 : reference_duty_ * period;
    return std::max(time_, reference_origin_ + cycle * period + offset);
}

// Drop every edge inside a gap, so that the reference holds its level
void Loop::reference_edge()
{
    const bool rising = next_reference_index_ % 2 == 0;
    ++next_reference_index_;
    if (reference_stopped(time_) || rising == reference_level_)
        return;
    reference_level_ = rising;
    if (rising) {
        if (recording_)
            reference_rises.push_back(time_);
        pfd_edge(true);
    } else {
        switch_.ref_falling(controls_.sel_ref);
    }
    update_tile();
}

// Ring, integrated from the filter's closed form

Drive Loop::drive() const
{
    Drive drive;
    if (forced_) {
        drive.kind = Drive::forced;
        drive.target = forced_vctrl_;
    } else if (controls_.hold) {
        drive.kind = Drive::hold;
        drive.target = parameters_.vmid;
    } else if (!controls_.pd) {
        // The currents follow vctrl and the trim from step to step, and a step ends at every half
        // cycle of the ring
        drive.current = (up_ ? up_current() : 0) - (down_ ? down_current() : 0) + extra_current_;

        // The release charge was measured with ref and div in phase, so it holds what the pulses
        // and the correction at their end give in phase already
        if (time_ < release_end_) {
            const double up = up_current();
            const double down = down_current();
            const double delay = parameters_.pfd_reset_delay;
            const double in_phase = pulse_charge(up, down, delay, 0) +
                                    zero_charge_correction(up, down, delay, parameters_.zero_charge_phase);
            drive.current += (parameters_.hold_release_charge - in_phase) * parameters_.reference_frequency;
        }
    }
    return drive;
}

// Phase in cycles over dt, by three-point Gauss-Legendre on f(vctrl(t))
double Loop::phase_advance(double dt, const Drive& drive) const
{
    static const double node = std::sqrt(0.6);
    double sum = 0;
    const double points[3] = {-node, 0, node};
    const double weights[3] = {5.0 / 9, 8.0 / 9, 5.0 / 9};
    for (int i = 0; i < 3; ++i) {
        const double at = dt * (1 + points[i]) / 2;
        sum += weights[i] * ring_frequency(time_ + at, filter_.advanced(at, drive).vctrl());
    }
    return sum * dt / 2;
}

// Time to the next half cycle, or a negative value when it lies beyond the horizon
double Loop::time_to_edge(double horizon, const Drive& drive) const
{
    if (phase_advance(horizon, drive) < phase_left_)
        return -1;
    double low = 0;
    double high = horizon;
    double guess = std::min(horizon, phase_left_ / std::max(frequency(), 1e6));
    for (int i = 0; i < 50; ++i) {
        const double error = phase_advance(guess, drive) - phase_left_;
        if (std::fabs(error) < 1e-9)
            break;
        if (error > 0)
            high = guess;
        else
            low = guess;
        const double slope = std::max(ring_frequency(time_ + guess, filter_.advanced(guess, drive).vctrl()), 1e6);
        double next = guess - error / slope;
        if (!(next > low && next < high))
            next = (low + high) / 2;
        guess = next;
    }
    return guess;
}

void Loop::advance(double dt, const Drive& drive)
{
    if (dt <= 0)
        return;
    if (ring_running())
        phase_left_ -= phase_advance(dt, drive);
    filter_ = filter_.advanced(dt, drive);
    time_ += dt;
}

void Loop::oscillator_edge()
{
    phase_left_ = 0.5;
    ring_level_ = !ring_level_;
    if (!ring_level_) {
        switch_.pll_falling(controls_.sel_ref);
        update_tile();
        return;
    }
    update_tile();
    if (recording_)
        oscillator_rises.push_back(time_);

    // Count the edge in the divider
    if (!divider_counting_ || --cycles_left_ > 0)
        return;
    pfd_queue_.push_back({time_ + pfd_delay_, next_is_rise_});
    logic_queue_.push_back({time_ + logic_delay_, next_is_rise_});
    if (next_is_rise_) {
        cycles_left_ = prescaler_cycle;
    } else {
        // P and S are loaded on the edge that ends div
        cycles_left_ = 4 * controls_.p + controls_.s - prescaler_cycle;
        if (cycles_left_ < 1)
            throw std::runtime_error("divider ratio " + std::to_string(4 * controls_.p + controls_.s) +
                                     " is below one prescaler cycle");
    }
    next_is_rise_ = !next_is_rise_;
}

void Loop::stop_divider()
{
    divider_counting_ = false;
    pfd_queue_.clear();
    logic_queue_.clear();
    if (div_pfd_)
        pfd_queue_.push_back({time_, false});
    if (div_logic_)
        logic_queue_.push_back({time_, false});
}

void Loop::start_divider()
{
    divider_counting_ = true;
    cycles_left_ = prescaler_cycle;
    next_is_rise_ = true;
}

// PFD and lock window

void Loop::pfd_edge(bool reference_side)
{
    if (reset_at_ < never)
        return;
    bool& mine = reference_side ? up_ : down_;
    const bool other = reference_side ? down_ : up_;
    if (mine)
        return;
    mine = true;
    if (other) {
        reset_at_ = time_ + parameters_.pfd_reset_delay;
        window_deadline_ = never;
    } else {
        window_deadline_ = time_ + (controls_.wide_sel ? parameters_.lock_window_wide : parameters_.lock_window_narrow);
    }
}

// Tile clock

void Loop::update_tile()
{
    const bool level = switch_.output(ring_level_, reference_level_);
    if (level == tile_level_)
        return;
    tile_level_ = level;
    TileRecord& record = tile_record_;
    if (level) {
        if (record.last_rise >= 0 && time_ - record.last_rise < record.shortest_period) {
            record.shortest_period = time_ - record.last_rise;
            record.shortest_period_at = time_;
        }
        if (record.last_fall >= 0)
            record.shortest_low = std::min(record.shortest_low, time_ - record.last_fall);
        record.last_rise = time_;
        ++record.rising_edges;
    } else {
        if (record.last_rise >= 0)
            record.shortest_high = std::min(record.shortest_high, time_ - record.last_rise);
        record.last_fall = time_;
    }
}

// Event loop

void Loop::run_until(double stop)
{
    while (time_ < stop) {
        const double reference_time = next_reference_time();
        const double pfd_time = pfd_queue_.empty() ? never : pfd_queue_.front().first;
        const double logic_time = logic_queue_.empty() ? never : logic_queue_.front().first;
        const double release_time = release_end_ > time_ ? release_end_ : never;
        const double next = std::min({stop, reference_time, reset_at_, window_deadline_, pfd_time, logic_time, release_time});

        // Advance to the next event, or to the ring's next half cycle before it
        const Drive now = drive();
        double step = next - time_;
        bool ring_edge = false;
        if (ring_running()) {
            const double horizon = std::min(step, 0.6 / std::max(frequency(), 1e6));
            const double to_edge = time_to_edge(horizon, now);
            if (to_edge >= 0) {
                step = to_edge;
                ring_edge = true;
            } else {
                step = horizon;
            }
        }
        const bool reached = !ring_edge && step == next - time_;
        advance(step, now);
        if (ring_edge) {
            const bool before = switch_.on_ref();
            oscillator_edge();
            if (switch_.on_ref() != before && listener_)
                listener_(on_ref_moved);
            continue;
        }
        if (!reached)
            continue;
        time_ = next;

        // Handle the events due now, one at a time
        unsigned changes = 0;
        const bool on_ref_before = switch_.on_ref();
        if (reference_time <= time_) {
            const bool level = reference_level_;
            reference_edge();
            if (level != reference_level_)
                changes |= ref_moved;
        } else if (reset_at_ <= time_) {
            up_ = down_ = false;
            reset_at_ = never;

            // Add the pump's correction at the end of the pulses, where the pump gives it, so that
            // the loop settles at the zero-charge phase
            if (!forced_ && !controls_.hold && !controls_.pd) {
                const double charge = zero_charge_correction(up_current(), down_current(),
                                                             parameters_.pfd_reset_delay,
                                                             parameters_.zero_charge_phase);
                filter_.set(filter_.vctrl() + charge / parameters_.filter_c2, filter_.vzero());
            }
        } else if (window_deadline_ <= time_) {
            window_deadline_ = never;
            if (!wide_) {
                wide_ = true;
                changes |= wide_moved;
            }
        } else if (pfd_time <= time_) {
            const bool level = pfd_queue_.front().second;
            pfd_queue_.pop_front();
            if (level != div_pfd_) {
                div_pfd_ = level;
                if (level) {
                    if (recording_)
                        divider_rises.push_back(time_);
                    pfd_edge(false);
                }
            }
        } else if (logic_time <= time_) {
            const bool level = logic_queue_.front().second;
            logic_queue_.pop_front();
            if (level != div_logic_) {
                div_logic_ = level;
                changes |= div_moved;
            }
        }
        if (switch_.on_ref() != on_ref_before)
            changes |= on_ref_moved;
        if (changes && listener_)
            listener_(changes);
    }
}

}
