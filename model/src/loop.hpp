// Event-driven loop model
#pragma once

#include "clock_switch.hpp"
#include "filter.hpp"
#include "oscillator.hpp"
#include "parameters.hpp"

#include <deque>
#include <functional>
#include <limits>
#include <utility>
#include <vector>

namespace model {

// Outputs of the control logic that the analog blocks see
struct Controls {
    bool por_n = false;
    bool pd = false;
    bool hold = false;
    int trim = 1;
    int band = 64;
    int p = 6;
    int s = 2;
    bool div_rstb = false;
    bool sel_ref = true;
    bool clear = false;
    bool wide_sel = false;
};

// Inputs of the control logic that moved at one event
enum Change : unsigned {
    ref_moved = 1,
    div_moved = 2,
    wide_moved = 4,
    on_ref_moved = 8,
};

// Piecewise-linear value against time, held beyond its first and last points
class Profile {
public:
    // Add a point later than every point before it
    void add(double time, double value);

    // Move linearly from the value at the start to the target over the time
    void ramp(double start, double duration, double target);

    double at(double time) const;

private:
    std::vector<std::pair<double, double>> points_;
};

// Tile clock since the last reset of the record
struct TileRecord {
    long rising_edges = 0;
    double last_rise = -1;
    double last_fall = -1;
    double shortest_period = std::numeric_limits<double>::infinity();
    double shortest_period_at = -1;
    double shortest_high = std::numeric_limits<double>::infinity();
    double shortest_low = std::numeric_limits<double>::infinity();
};

// Net charge of one pair of PFD pulses with div after ref by the phase, each pulse ending one
// reset delay after the later edge, with the up and down currents on while their pulses last
double pulse_charge(double up, double down, double reset_delay, double phase);

// Charge that the pump gives at the end of each pair of pulses besides its currents, so that the
// net charge of a cycle is zero at the die's zero-charge phase. The measured phase already holds
// the overlap of the die's own unequal currents, so the correction takes that overlap out.
double zero_charge_correction(double up, double down, double reset_delay, double zero_charge_phase);

class Loop {
public:
    explicit Loop(const Parameters& parameters);

    // Testbench knobs
    void set_oscillator_scale(double scale) { oscillator_.set_scale(scale); }
    void set_divider_offset(double offset);
    void set_extra_current(double current) { extra_current_ = current; }
    void force_vctrl(double vctrl);
    void release_vctrl() { forced_ = false; }
    void set_filter(double vctrl, double vzero) { filter_.set(vctrl, vzero); }
    // A stopped reference holds the level it had at the start, and resumes its waveform at the end
    void stop_reference(double start, double end) { reference_gaps_.push_back({start, end}); }
    void shift_reference(double shift) { reference_origin_ += shift; }
    void set_reference_origin(double origin) { reference_origin_ = origin; }
    void set_reference_duty(double high_share);
    double reference_duty() const { return reference_duty_; }
    void set_pump_currents(double up, double down);
    void use_worst_pump_mismatch(bool on);
    void record_edges(bool on) { recording_ = on; }

    // Supply and temperature as changes from the table's values, and the header's settling
    Profile& supply_change() { return supply_change_; }
    Profile& temperature_change() { return temperature_change_; }
    void settle_header_from(double power_up) { power_up_ = power_up; }

    // Apply the logic's outputs at the present time
    void apply(const Controls& controls);
    const Controls& controls() const { return controls_; }

    // Called after every event that moves an input of the logic, with a mask of Change
    void set_listener(std::function<void(unsigned)> listener) { listener_ = std::move(listener); }

    void run_until(double stop);

    // State
    double time() const { return time_; }
    double vctrl() const { return filter_.vctrl(); }
    double vzero() const { return filter_.vzero(); }
    double frequency() const;
    double up_current() const;
    double down_current() const;
    bool reference() const { return reference_level_; }
    bool div_logic() const { return div_logic_; }
    bool div_pfd() const { return div_pfd_; }
    bool wide() const { return wide_; }
    bool on_ref() const { return switch_.on_ref(); }
    bool on_pll() const { return switch_.pll_second; }
    bool tile() const { return tile_level_; }
    bool ring_running() const { return !controls_.pd; }
    bool up() const { return up_; }
    bool down() const { return down_; }
    const Parameters& parameters() const { return parameters_; }
    const Oscillator& oscillator() const { return oscillator_; }
    double hold_resistance() const { return hold_resistance_; }

    // Tile clock record
    const TileRecord& tile_record() const { return tile_record_; }
    void reset_tile_record() { tile_record_ = TileRecord(); }

    // Edge times while recording
    std::vector<double> reference_rises;
    std::vector<double> divider_rises;
    std::vector<double> oscillator_rises;

private:
    Parameters parameters_;
    double hold_resistance_;
    Filter filter_;
    Oscillator oscillator_;
    ClockSwitch switch_;
    Controls controls_;
    std::function<void(unsigned)> listener_;
    double time_ = 0;
    bool recording_ = false;

    // Knobs
    double divider_offset_ = 0;
    double extra_current_ = 0;
    bool forced_ = false;
    double forced_vctrl_ = 0;

    // Reference
    double reference_origin_ = 0;
    double reference_duty_ = 0.5;
    long next_reference_index_ = 0;
    bool reference_level_ = false;
    std::vector<std::pair<double, double>> reference_gaps_;

    // Ring
    double phase_left_ = 0.5;
    bool ring_level_ = false;

    // Divider
    bool divider_counting_ = false;
    int cycles_left_ = 0;
    bool next_is_rise_ = true;
    double pfd_delay_ = 0;
    double logic_delay_ = 0;
    std::deque<std::pair<double, bool>> pfd_queue_;
    std::deque<std::pair<double, bool>> logic_queue_;
    bool div_pfd_ = false;
    bool div_logic_ = false;

    // Supply, temperature and header
    Profile supply_change_;
    Profile temperature_change_;
    double power_up_ = -std::numeric_limits<double>::infinity();

    // PFD, pump and lock window
    double up_scale_ = 1;
    double down_scale_ = 1;
    bool up_ = false;
    bool down_ = false;
    double release_end_ = -1;
    double reset_at_ = std::numeric_limits<double>::infinity();
    double window_deadline_ = std::numeric_limits<double>::infinity();
    bool wide_ = false;

    // Tile clock
    bool tile_level_ = false;
    TileRecord tile_record_;

    Conditions conditions_at(double time) const;
    double ring_frequency(double time, double vctrl) const;
    double next_reference_time() const;
    bool reference_stopped(double time) const;
    Drive drive() const;
    double phase_advance(double dt, const Drive& drive) const;
    double time_to_edge(double horizon, const Drive& drive) const;
    void advance(double dt, const Drive& drive);

    void reference_edge();
    void oscillator_edge();
    void pfd_edge(bool reference_side);
    void stop_divider();
    void start_divider();
    void update_tile();
};

}
