// ============================================================================
// verilator_main.cpp : reset and idle run of the Verilator model
// ============================================================================
#include <cstdio>
#include "Vconversion_control.h"
#include "verilated.h"

// Runs the control through reset, its wait for the baseline holder and its
// first baseline searches with the comparator held high, then checks that it
// is still busy searching: a search whose ramp never crosses must not be
// accepted. Each search raises RAMP_RST once.
int main(int argc, char **argv) {
    VerilatedContext context;
    context.commandArgs(argc, argv);
    Vconversion_control control{&context};

    const long half_limit = 8000000;
    const int  searches_wanted = 40;

    control.rst_n = 0;
    control.cmp = 1;
    control.force_in = 0;
    control.bl = 16;
    control.slope = 8;
    int searches = 0;
    bool ramp_rst_last = false;
    for (long half = 0; half < half_limit && searches < searches_wanted; ++half) {
        control.clk = half & 1;
        if (half == 10) control.rst_n = 1;
        control.eval();
        if (control.ramp_rst && !ramp_rst_last) ++searches;
        ramp_rst_last = control.ramp_rst;
    }
    control.final();

    if (searches < searches_wanted || !control.busy || control.valid) {
        std::printf("verilator run: expected %d searches with BUSY high and VALID low, got %d, %d, %d\n",
                    searches_wanted, searches, control.busy, control.valid);
        return 1;
    }
    std::printf("verilator run: passed\n");
    return 0;
}
