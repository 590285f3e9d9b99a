// Threshold mismatch for a netlist
#pragma once

#include <string>

namespace measure {

struct MismatchResult {
    std::string netlist;
    int devices = 0;
};

// Append delvtrand to every N device inside a .subckt, drawn by ngspice with sigma
// vt_sigma/sqrt(nfin) and scaled by the parameter mismatch
MismatchResult apply_mismatch(const std::string& netlist);

}
