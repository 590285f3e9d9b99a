// Loop filter in closed form
#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace model {

namespace {

// Eigenvalues of the filter with vctrl and the zero node each tied to vmid through an equal hold
// switch, slow one first
void hold_eigenvalues(double resistance, double c1, double c2, double hold_resistance, double& slow, double& fast)
{
    const double g = 1 / resistance;
    const double g_hold = 1 / hold_resistance;
    const double trace = -(g + g_hold) / c2 - (g + g_hold) / c1;
    const double determinant = g_hold * (2 * g + g_hold) / (c1 * c2);
    const double root = std::sqrt(trace * trace - 4 * determinant);
    slow = (trace + root) / 2;
    fast = (trace - root) / 2;
}

}

Filter::Filter(double resistance, double c1, double c2, double supply, double hold_resistance)
    : resistance_(resistance), c1_(c1), c2_(c2), supply_(supply), hold_resistance_(hold_resistance)
{
}

void Filter::set(double vctrl, double vzero)
{
    vctrl_ = vctrl;
    vzero_ = vzero;
    pinned_ = 0;
}

double Filter::hold_resistance_for(double time_constant, double resistance, double c1, double c2)
{
    if (!(time_constant > 0) || !std::isfinite(time_constant))
        throw std::runtime_error("hold time constant must be positive");
    double low = 1e-3;
    double high = 1e12;
    for (int i = 0; i < 200; ++i) {
        const double middle = std::sqrt(low * high);
        double slow = 0, fast = 0;
        hold_eigenvalues(resistance, c1, c2, middle, slow, fast);
        if (-1 / slow > time_constant)
            high = middle;
        else
            low = middle;
    }
    return std::sqrt(low * high);
}

Filter Filter::advanced(double dt, const Drive& drive) const
{
    switch (drive.kind) {
    case Drive::hold:
        return held(dt, drive.target, hold_resistance_);
    case Drive::forced: {
        // vctrl is pinned, so C1 charges towards it through R
        Filter next = *this;
        next.pinned_ = 0;
        next.vctrl_ = drive.target;
        next.vzero_ = drive.target + (vzero_ - drive.target) * std::exp(-dt / (resistance_ * c1_));
        return next;
    }
    case Drive::pump:
        break;
    }

    // Stay on the rail while the pump pushes into it
    const double current = drive.current;
    if ((pinned_ < 0 && current < 0) || (pinned_ > 0 && current > 0))
        return at_rail(dt);

    Filter next = pumped(dt, current);
    if (next.vctrl_ >= 0 && next.vctrl_ <= supply_) {
        // vctrl is a line plus one exponential, so it can leave the rails and return between samples
        bool inside = true;
        for (int k = 1; k < 8 && inside; ++k) {
            const double v = pumped(dt * k / 8, current).vctrl_;
            inside = v >= 0 && v <= supply_;
        }
        if (inside)
            return next;
    }

    // Find where vctrl reaches a rail, then hold it there for the rest of the step
    double inside_time = 0;
    double outside_time = dt;
    for (int k = 1; k <= 8; ++k) {
        const double v = pumped(dt * k / 8, current).vctrl_;
        if (v < 0 || v > supply_) {
            outside_time = dt * k / 8;
            break;
        }
        inside_time = dt * k / 8;
    }
    for (int i = 0; i < 60; ++i) {
        const double middle = (inside_time + outside_time) / 2;
        const double v = pumped(middle, current).vctrl_;
        if (v < 0 || v > supply_)
            outside_time = middle;
        else
            inside_time = middle;
    }
    // Take the rail that vctrl crossed, because a correction at the end of a pulse can leave it just
    // past ground with no current flowing
    Filter edge = pumped(outside_time, current);
    const bool low = edge.vctrl_ < 0;
    edge.pinned_ = low ? -1 : 1;
    edge.vctrl_ = low ? 0 : supply_;
    return edge.at_rail(dt - outside_time);
}

// Charge Q = C1*vzero + C2*vctrl grows with the current, and the difference across R
// settles with tau = R*C1*C2/(C1+C2) towards I*R*C1/(C1+C2)
Filter Filter::pumped(double dt, double current) const
{
    const double total = c1_ + c2_;
    const double tau = resistance_ * c1_ * c2_ / total;
    const double charge = c1_ * vzero_ + c2_ * vctrl_ + current * dt;
    const double settled = current * resistance_ * c1_ / total;
    const double difference = settled + (vctrl_ - vzero_ - settled) * std::exp(-dt / tau);
    Filter next = *this;
    next.pinned_ = 0;
    next.vctrl_ = (charge + c1_ * difference) / total;
    next.vzero_ = (charge - c2_ * difference) / total;
    return next;
}

// x' = A x towards (vmid, vmid), with exp(A t) from its two real eigenvalues
Filter Filter::held(double dt, double vmid, double hold_resistance) const
{
    double slow = 0, fast = 0;
    hold_eigenvalues(resistance_, c1_, c2_, hold_resistance, slow, fast);
    const double g = 1 / resistance_;
    const double a11 = -(g + 1 / hold_resistance) / c2_;
    const double a12 = g / c2_;
    const double a21 = g / c1_;
    const double a22 = -(g + 1 / hold_resistance) / c1_;
    const double y1 = vctrl_ - vmid;
    const double y2 = vzero_ - vmid;
    const double e_slow = std::exp(slow * dt);
    const double e_fast = std::exp(fast * dt);
    const double span = slow - fast;
    const double m11 = (e_slow * (a11 - fast) - e_fast * (a11 - slow)) / span;
    const double m12 = (e_slow - e_fast) * a12 / span;
    const double m21 = (e_slow - e_fast) * a21 / span;
    const double m22 = (e_slow * (a22 - fast) - e_fast * (a22 - slow)) / span;
    Filter next = *this;
    next.pinned_ = 0;
    next.vctrl_ = vmid + m11 * y1 + m12 * y2;
    next.vzero_ = vmid + m21 * y1 + m22 * y2;
    return next;
}

Filter Filter::at_rail(double dt) const
{
    Filter next = *this;
    const double rail = pinned_ < 0 ? 0 : supply_;
    next.vctrl_ = rail;
    next.vzero_ = rail + (vzero_ - rail) * std::exp(-dt / (resistance_ * c1_));
    return next;
}

}
