// Register addresses of ermin_logic read by the bench
#pragma once

namespace bench {

constexpr int register_status = 0x01;
constexpr int register_edges = 0x10;        // E1 in bits 8:0, E2 in bits 24:16
constexpr int register_lane_base = 0x20;   // eight registers a lane

}  // namespace bench
