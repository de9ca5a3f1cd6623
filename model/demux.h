#pragma once
#include <cstdint>
#include <vector>

// DEMULTIPLEXER
// serial bit 2n from CK rise n, 2n + 1 from the fall after it; at a clk250 fall on CK rise m the word holds
// the serial bits of CK periods m - L - 20 to m - L - 1, bit 0 earliest, as q[5i + j] = serial bit 8j + i
class Demux {
public:
    explicit Demux(int latency_periods) : latency(latency_periods), serial(HISTORY, 0) {}

    void decision(int64_t rise_count, bool falling, bool bit) {
        serial[(2 * rise_count + (falling ? 1 : 0)) & (HISTORY - 1)] = bit;
    }

    uint64_t word(int64_t rise_count) const {
        int64_t first = 2 * (rise_count - latency - 20);
        uint64_t q = 0;
        for (int i = 0; i < 8; ++i)
            for (int j = 0; j < 5; ++j)
                if (serial[(first + 8 * j + i) & (HISTORY - 1)]) q |= uint64_t(1) << (5 * i + j);
        return q;
    }

    // serial bit n of a word in q
    static int serial_bit(uint64_t q, int n) { return (q >> (5 * (n % 8) + n / 8)) & 1; }

private:
    static constexpr int64_t HISTORY = 1024;
    int latency;
    std::vector<uint8_t> serial;
};
