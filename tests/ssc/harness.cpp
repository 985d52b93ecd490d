// Spread-spectrum harness for the Verilated profile and modulator
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <vector>

#include "Vtxpll_ssc_chain.h"
#include "verilated.h"

namespace {

// Inputs and outputs of one reference cycle, as 16-bit words
const int kInputs = 4;
const int kOutputs = 4;

bool read_all(const char* path, std::vector<int16_t>& words) {
    FILE* file = std::fopen(path, "rb");
    if (!file) {
        std::perror(path);
        return false;
    }
    int16_t word;
    while (std::fread(&word, sizeof word, 1, file) == 1)
        words.push_back(word);
    std::fclose(file);
    return true;
}

// Drive each cycle's clear, run, N and k after the rising edge and take the
// outputs after the falling edge, as the controller's registers do
int trace(const char* stimulus, const char* output) {
    std::vector<int16_t> inputs;
    if (!read_all(stimulus, inputs))
        return 1;
    if (inputs.empty() || inputs.size() % kInputs) {
        std::fprintf(stderr, "%s: %zu words are not whole cycles of %d\n", stimulus, inputs.size(), kInputs);
        return 1;
    }
    const size_t count = inputs.size() / kInputs;

    // Pulse the reset with the clock high
    Vtxpll_ssc_chain top;
    top.ref_clk = 1;
    top.rst_n = 1;
    top.clear = 0;
    top.run = 0;
    top.n_int = 9;
    top.k_frac = 0;
    top.eval();
    top.rst_n = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
    std::printf("reset_n = %d\nreset_k = %d\nreset_ratio = %d\n", top.n_out, top.k_out, top.ratio);

    std::vector<int16_t> results(count * kOutputs);
    for (size_t cycle = 0; cycle < count; cycle++) {
        const int16_t* in = &inputs[cycle * kInputs];
        top.clear = in[0] & 1;
        top.run = in[1] & 1;
        top.n_int = in[2] & 15;
        top.k_frac = in[3] & 511;
        top.eval();
        top.ref_clk = 0;
        top.eval();
        int16_t* out = &results[cycle * kOutputs];
        out[0] = top.n_out;
        out[1] = top.k_out;
        out[2] = top.active;
        out[3] = top.ratio;
        top.ref_clk = 1;
        top.eval();
    }

    FILE* file = std::fopen(output, "wb");
    if (!file) {
        std::perror(output);
        return 1;
    }
    bool written = std::fwrite(results.data(), sizeof(int16_t), results.size(), file) == results.size();
    written = std::fclose(file) == 0 && written;
    if (!written) {
        std::fprintf(stderr, "%s: write failed\n", output);
        return 1;
    }
    std::printf("edges = %zu\n", count);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    if (argc >= 4 && !std::strcmp(argv[1], "trace"))
        return trace(argv[2], argv[3]);
    std::fprintf(stderr, "usage: %s trace STIMULUS OUTPUT\n", argv[0]);
    return 2;
}
