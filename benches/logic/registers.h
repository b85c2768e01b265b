// Register addresses of ermin_logic read by the bench
#pragma once

namespace bench {

constexpr int register_control = 0x00;
constexpr int register_status = 0x01;      // training phase in bits 2:0
constexpr int train_phase_cal = 1;
constexpr int register_edge_vote_words = 0x15;
constexpr int register_hs_settle = 0x16;
constexpr int register_edges = 0x10;        // E1 in bits 8:0, E2 in bits 24:16
constexpr int register_lane_base = 0x20;   // eight registers a lane

}  // namespace bench
