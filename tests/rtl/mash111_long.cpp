#include <cstdint>
#include <cstdio>
#include <cstdlib>

#include "Vmash111.h"
#include "Vmash111___024root.h"
#include "verilated.h"

static void tick(Vmash111 &top) {
    top.clk_div = 1;
    top.eval();
    top.clk_div = 0;
    top.eval();
}

int main(int argc, char **argv) {
    if (argc != 5) {
        std::fprintf(stderr, "usage: %s nint nfrac dither cycles\n", argv[0]);
        return 2;
    }
    const unsigned nint = std::strtoul(argv[1], nullptr, 0);
    const unsigned nfrac = std::strtoul(argv[2], nullptr, 0);
    const unsigned dither = std::strtoul(argv[3], nullptr, 0);
    const uint64_t cycles = std::strtoull(argv[4], nullptr, 0);

    Verilated::commandArgs(argc, argv);
    Vmash111 top;

    // Reset needs a falling edge on rst_n, because Verilator starts every
    // signal at zero and the asynchronous reset is edge-triggered.
    top.clk_div = 0;
    top.rst_n = 1;
    top.load_request = 0;
    top.run = 0;
    top.dither_en = dither & 1;
    top.eval();
    top.rst_n = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();

    // channel load by request and acknowledge
    top.nint = nint;
    top.nfrac = nfrac;
    top.load_request = 1;
    for (int guard = 0; !top.load_acknowledge; guard++) {
        if (guard > 8) {
            std::printf("load never acknowledged\n");
            return 1;
        }
        tick(top);
    }
    top.load_request = 0;
    while (top.load_acknowledge)
        tick(top);

    // start, then let the synchroniser and the carry delays fill
    top.run = 1;
    for (int n = 0; n < 16; n++)
        tick(top);

    // sums over the window
    uint64_t ratio_sum = 0, dither_sum = 0;
    unsigned lowest = 31, highest = 0;
    for (uint64_t n = 0; n < cycles; n++) {
        dither_sum += top.rootp->mash111__DOT__dither;
        tick(top);
        const unsigned ratio = top.p + 16;
        ratio_sum += ratio;
        lowest = ratio < lowest ? ratio : lowest;
        highest = ratio > highest ? ratio : highest;
    }

    std::printf("cycles = %llu\n", (unsigned long long)cycles);
    std::printf("ratio_sum = %llu\n", (unsigned long long)ratio_sum);
    std::printf("dither_sum = %llu\n", (unsigned long long)dither_sum);
    std::printf("ratio_min = %u\n", lowest);
    std::printf("ratio_max = %u\n", highest);
    top.final();
    return 0;
}
