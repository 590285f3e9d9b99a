// Loop filter
#pragma once

namespace model {

// What drives vctrl between two events
struct Drive {
    enum Kind { pump, hold, forced };
    Kind kind = pump;
    double current = 0;  // into vctrl, pump only
    double target = 0;   // vmid under hold, the pinned voltage when forced
};

// Series R and C1 from vctrl to ground, with C2 across them
class Filter {
public:
    Filter(double resistance, double c1, double c2, double supply, double hold_resistance);

    double vctrl() const { return vctrl_; }
    double vzero() const { return vzero_; }
    void set(double vctrl, double vzero);

    // State after dt under a constant drive, in closed form
    Filter advanced(double dt, const Drive& drive) const;

    // Resistance of each of the two hold switches, on vctrl and on the zero node, that gives the
    // hold its slow time constant
    static double hold_resistance_for(double time_constant, double resistance, double c1, double c2);

private:
    double resistance_;
    double c1_;
    double c2_;
    double supply_;
    double hold_resistance_;
    double vctrl_ = 0;
    double vzero_ = 0;
    int pinned_ = 0;  // -1 at ground, +1 at the supply, while the pump pushes into the rail

    Filter pumped(double dt, double current) const;
    Filter held(double dt, double vmid, double hold_resistance) const;
    Filter at_rail(double dt) const;
};

}
