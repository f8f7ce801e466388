// Cirlock model bit error counter
#pragma once

#include <cstdint>

// PRBS7 error counter on the received bit stream, self-synchronising: seven received bits seed
// the expected sequence, which then runs on its own. A burst (8 errors within 64 bits) means
// lost alignment (a slip): it is counted and the counter seeds again from the stream.
class Bert {
public:
    void push(int bit) {
        ++bits;
        if (seeded_ < 7) {
            state_ = ((state_ << 1) | static_cast<unsigned>(bit)) & 0x7Fu;
            ++seeded_;
            // PRBS7 never sends seven zeros: a stream stuck at zero counts as errors
            if (seeded_ == 7 && state_ == 0) {
                errors += 7;
                ++resyncs;
                seeded_ = 0;
            }
            return;
        }
        unsigned expect = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
        state_ = ((state_ << 1) | expect) & 0x7Fu;
        window_ = (window_ << 1) | (expect != static_cast<unsigned>(bit) ? 1u : 0u);
        if (expect != static_cast<unsigned>(bit)) {
            ++errors;
            if (__builtin_popcountll(window_) >= 8) {
                ++resyncs;
                seeded_ = 0;
                window_ = 0;
            }
        }
    }

    uint64_t bits = 0;
    uint64_t errors = 0;
    uint64_t resyncs = 0;

private:
    unsigned state_ = 0;
    int seeded_ = 0;
    uint64_t window_ = 0;
};
