// MASH harness for the Verilated modulator
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <vector>

#include "Vtxpll_mash.h"
#include "Vtxpll_mash___024root.h"
#include "verilated.h"

namespace {

const uint64_t kSquare = 509ULL * 509ULL;

struct Harness {
    Vtxpll_mash top;
    int n_int;

    // Pulse the reset with the clock high
    Harness(int n, int k) : n_int(n) {
        top.n_int = n;
        top.k_frac = k;
        top.clear = 0;
        top.ref_clk = 1;
        top.rst_n = 1;
        top.eval();
        top.rst_n = 0;
        top.eval();
        top.rst_n = 1;
        top.eval();
    }

    // Drive one falling edge and the rising edge after it
    void edge() {
        top.ref_clk = 0;
        top.eval();
        top.ref_clk = 1;
        top.eval();
    }

    int y() const { return ((top.ratio - n_int + 8) & 15) - 8; }

    int carry(int stage) const {
        const auto* root = top.rootp;
        switch (stage) {
        case 1: return root->txpll_mash__DOT__carry1;
        case 2: return root->txpll_mash__DOT__carry2;
        default: return root->txpll_mash__DOT__carry3;
        }
    }

    uint64_t state() const {
        const auto* root = top.rootp;
        uint64_t word = root->txpll_mash__DOT__error1;
        word = word << 9 | root->txpll_mash__DOT__error2;
        word = word << 9 | root->txpll_mash__DOT__error3;
        word = word << 2 | root->txpll_mash__DOT__carry1;
        word = word << 2 | root->txpll_mash__DOT__carry2;
        word = word << 2 | root->txpll_mash__DOT__carry3;
        word = word << 2 | root->txpll_mash__DOT__carry1_d;
        word = word << 2 | root->txpll_mash__DOT__carry2_d;
        word = word << 2 | root->txpll_mash__DOT__carry3_d;
        word = word << 2 | root->txpll_mash__DOT__carry1_d2;
        word = word << 2 | root->txpll_mash__DOT__carry2_d2;
        word = word << 2 | root->txpll_mash__DOT__carry3_d2;
        return word << 4 | top.ratio;
    }
};

// Write the ratio after each falling edge and list every carry of 2
int trace(int n, int k, uint64_t count, const char* path) {
    Harness harness(n, k);
    FILE* file = std::fopen(path, "wb");
    if (!file) {
        std::perror(path);
        return 1;
    }
    std::printf("reset_ratio = %d\n", harness.top.ratio);
    std::vector<uint8_t> ratios(count);
    for (uint64_t edge = 0; edge < count; edge++) {
        harness.edge();
        ratios[edge] = harness.top.ratio;
        for (int stage = 1; stage <= 3; stage++)
            if (harness.carry(stage) == 2)
                std::printf("carry2 edge %llu stage %d\n", (unsigned long long)edge, stage);
    }
    bool written = std::fwrite(ratios.data(), 1, count, file) == count;
    written = std::fclose(file) == 0 && written;
    if (!written) {
        std::fprintf(stderr, "%s: write failed\n", path);
        return 1;
    }
    std::printf("edges = %llu\n", (unsigned long long)count);
    return 0;
}

// Count edges until the whole state recurs, with the output's statistics
int period(int n, int k, uint64_t limit) {
    Harness harness(n, k);

    // Leave the reset state, then take the state to return to
    for (int edge = 0; edge < 1024; edge++)
        harness.edge();
    const uint64_t start = harness.state();

    std::vector<int8_t> history(kSquare);
    uint64_t length = 0, slot = 0, earlier = kSquare - 509;
    uint64_t differ509 = 0, differ_square = 0;
    int64_t sum = 0;
    int low = 99, high = -99;
    uint64_t carry2[4] = {0, 0, 0, 0};
    do {
        harness.edge();
        const int y = harness.y();
        sum += y;
        low = y < low ? y : low;
        high = y > high ? y : high;
        for (int stage = 1; stage <= 3; stage++)
            carry2[stage] += harness.carry(stage) == 2;

        // Compare with the output 509 and 509^2 edges earlier
        if (length >= 509 && history[earlier] != y)
            differ509++;
        if (length >= kSquare && history[slot] != y)
            differ_square++;
        history[slot] = static_cast<int8_t>(y);
        slot = slot + 1 == kSquare ? 0 : slot + 1;
        earlier = earlier + 1 == kSquare ? 0 : earlier + 1;
        length++;
    } while (harness.state() != start && length < limit);

    const bool closed = harness.state() == start;
    std::printf("period = %llu\n", closed ? (unsigned long long)length : 0ULL);
    std::printf("recurred = %d\n", closed ? 1 : 0);
    std::printf("edges = %llu\n", (unsigned long long)length);
    std::printf("y_min = %d\n", low);
    std::printf("y_max = %d\n", high);
    std::printf("y_sum = %lld\n", (long long)sum);
    std::printf("differ_509 = %llu\n", (unsigned long long)differ509);
    std::printf("differ_509sq = %llu\n", (unsigned long long)differ_square);
    for (int stage = 1; stage <= 3; stage++)
        std::printf("carry2_stage%d = %llu\n", stage, (unsigned long long)carry2[stage]);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    if (argc >= 6 && !std::strcmp(argv[1], "trace"))
        return trace(std::atoi(argv[2]), std::atoi(argv[3]), std::strtoull(argv[4], nullptr, 10), argv[5]);
    if (argc >= 5 && !std::strcmp(argv[1], "period"))
        return period(std::atoi(argv[2]), std::atoi(argv[3]), std::strtoull(argv[4], nullptr, 10));
    std::fprintf(stderr, "usage: %s trace N K COUNT FILE | period N K LIMIT\n", argv[0]);
    return 2;
}
