#include <cstdint>
#include <cstdio>
#include <memory>

#include "Vgopar_dig.h"
#include "verilated.h"

// Feeds counting bytes on clk2g alone and checks every word the core clock samples.
int main()
{
    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vgopar_dig>(context.get());
    top->rst_n = 0;
    top->clk2g = 0;
    top->eval();

    int failed = 0;
    int words = 0;
    int core_edges = 0;
    std::uint32_t last = 0;
    for (int cycle = 0; cycle < 400; ++cycle) {
        if (cycle == 8)
            top->rst_n = 1;
        top->data_in = static_cast<std::uint8_t>(cycle);
        const bool before = top->clk_core;
        top->clk2g = 1;
        top->eval();
        const bool rose = !before && top->clk_core;
        top->clk2g = 0;
        top->eval();
        if (!rose)
            continue;

        // The word as the core logic sees it is the one on the outputs just after its edge.
        ++core_edges;
        const std::uint32_t word = top->data_word;
        if (core_edges > 3) {
            bool ordered = true;
            for (int b = 1; b < 4; ++b)
                ordered = ordered && ((word >> (8 * b)) & 0xff) == (((word >> (8 * (b - 1))) + 1) & 0xff);
            if (core_edges > 4)
                ordered = ordered && (word & 0xff) == (((last >> 24) + 1) & 0xff);
            if (!ordered) {
                std::printf("FAIL word %08x after %08x\n", word, last);
                ++failed;
            }
            ++words;
        }
        last = word;
    }
    const bool enough = words >= 90;
    std::printf("%d words checked, %d out of order\n", words, failed);
    if (!enough)
        std::printf("FAIL only %d core edges in 400 clk2g cycles\n", core_edges);
    return failed == 0 && enough ? 0 : 1;
}
