// Glitch-free clock switch
#pragma once

namespace model {

// Two cross-coupled enable chains of two flip-flops, each on the falling edge of its own
// clock, into AND-OR. A chain only moves on its own clock's edges, so a stopped clock
// never releases its chain.
class ClockSwitch {
public:
    // Hold both chains cleared while reset is asserted
    void set_reset(bool asserted)
    {
        in_reset = asserted;
        if (asserted)
            pll_first = pll_second = ref_first = ref_second = false;
    }

    void pll_falling(bool sel_ref)
    {
        if (in_reset)
            return;
        pll_second = pll_first;
        pll_first = !sel_ref && !ref_second;
    }

    void ref_falling(bool sel_ref)
    {
        if (in_reset)
            return;
        ref_second = ref_first;
        ref_first = sel_ref && !pll_second;
    }

    bool output(bool clk_pll, bool clk_ref) const
    {
        return (clk_pll && pll_second) || (clk_ref && ref_second);
    }

    bool on_ref() const { return ref_second; }

    bool in_reset = false;
    bool pll_first = false;
    bool pll_second = false;
    bool ref_first = false;
    bool ref_second = false;
};

}
