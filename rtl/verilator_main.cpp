// ============================================================================
// verilator_main.cpp : reset and idle run of the Verilator model
// ============================================================================
#include <cstdio>
#include "Vconversion_control.h"
#include "verilated.h"

// Runs the control through reset and its first baseline searches with the
// comparator held high, then checks that it is still busy searching: a
// search whose ramp never crosses must not be accepted.
int main(int argc, char **argv) {
    VerilatedContext context;
    context.commandArgs(argc, argv);
    Vconversion_control control{&context};

    control.rst_n = 0;
    control.cmp = 1;
    control.force_in = 0;
    control.bl = 16;
    control.slope = 8;
    for (int half = 0; half < 200000; ++half) {
        control.clk = half & 1;
        if (half == 10) control.rst_n = 1;
        control.eval();
    }
    control.final();

    if (!control.busy || control.valid) {
        std::printf("verilator run: expected BUSY high and VALID low, got %d %d\n",
                    control.busy, control.valid);
        return 1;
    }
    std::printf("verilator run: passed\n");
    return 0;
}
