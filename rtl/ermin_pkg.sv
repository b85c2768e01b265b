// ERMIN logic: shared types and reset values
package ermin_pkg;

  // burst timing in word clocks (2 ns), also read by the lane bench
  localparam int unsigned LP_SYNC_STAGES = 2;
  localparam int unsigned LP_FILTER_WORDS_RESET = 4;
  localparam int unsigned GATE_DELAY_WORDS_RESET = 6;
  localparam int unsigned DIV_RESET_AFTER_GATE_WORDS = 2;
  localparam int unsigned EDGE_VOTE_WORDS_RESET = 16;
  // Writes above 28 words load 28, because 28 words of eight transitions a sampler, with the sync
  // byte's, stay under the 255 that the 8-bit vote counters hold.
  localparam int unsigned EDGE_VOTE_WORDS_MAX = 28;

  // burst limits
  localparam int unsigned SYNC_TIMEOUT_WORDS_RESET = 64;
  // Data words of SYNC that are ignored for the leader: those the gearbox took before the DESERs
  // turned on, and any LP-00 that the transmitter sends before its leader.
  localparam int unsigned HS_SETTLE_WORDS_RESET = 5;
  localparam int unsigned BURST_TIMEOUT_BURSTS = 256;
  localparam int          ABSENT_BURSTS_LIMIT = 4;
  localparam logic [7:0]  SYNC_BYTE = 8'hB8;

  // code ranges and mid codes
  localparam int unsigned CODE_E_MAX = 511;
  localparam logic [9:0]  CODE_D_RESET = 10'd512;
  localparam logic [8:0]  CODE_E_RESET = 9'd256;
  localparam logic [5:0]  DESKEW_MID = 6'd32;
  localparam logic [4:0]  PHASE_TRIM_MID = 5'd16;
  // one UI at the tt line step of 0.696 ps, in edge codes (half a UI in data half steps)
  localparam int          UI_CODES_TYPICAL = 180;

  // training and tracking reset values
  localparam int unsigned VOTE_THRESHOLD_RESET = 4;
  localparam int unsigned TRACK_FULL_CODES_RESET = 12;
  localparam int unsigned TRACK_STEPS_MAX_RESET = 12;
  localparam int unsigned TRACK_RATE_SHIFT_RESET = 0;
  localparam int          TRACK_RATE_FRACTION = 12;
  localparam int          TRACK_RATE_MAX = 6;
  localparam int          TRACK_RATE_VOTES_MIN = 6;
  localparam int unsigned SWEEP_STEP_RESET = 8;
  localparam int unsigned SWEEP_WORDS_RESET = 16;
  localparam int unsigned MISMATCH_LIMIT_RESET = 4;
  localparam int unsigned LOCK_BURSTS_RESET = 32;
  localparam int unsigned EYE_SHIFT_RESET = 5;
  localparam int unsigned EYE_MIN_WORDS_RESET = 32;
  localparam int unsigned DESKEW_RATIO_RESET = 9;
  localparam int unsigned PHASE_RATIO_RESET = 8;

  // LP line states as {lp_p, lp_n}
  localparam logic [1:0] LP_00 = 2'b00;
  localparam logic [1:0] LP_01 = 2'b01;
  localparam logic [1:0] LP_10 = 2'b10;
  localparam logic [1:0] LP_11 = 2'b11;

  typedef enum logic [2:0] {
    LANE_STOP    = 3'd0,
    LANE_REQUEST = 3'd1,
    LANE_ENTRY   = 3'd2,
    LANE_SYNC    = 3'd3,
    LANE_DATA    = 3'd4,
    LANE_TRAIL   = 3'd5
  } lane_state_t;

  typedef enum logic [2:0] {
    TRAIN_IDLE  = 3'd0,
    TRAIN_CAL   = 3'd1,
    TRAIN_EDGE  = 3'd2,
    TRAIN_FINE  = 3'd3,
    TRAIN_LOCK  = 3'd4,
    TRAIN_EYE   = 3'd5,
    TRAIN_TRACK = 3'd6
  } train_phase_t;

  // failure and status flag bits of a lane
  localparam int FLAG_NO_PAIR       = 0;
  localparam int FLAG_TRIM_SATURATE = 1;
  localparam int FLAG_BURST_TIMEOUT = 2;
  localparam int FLAG_SYNC_TIMEOUT  = 3;
  localparam int FLAG_ABORT         = 4;
  localparam int FLAG_LATE_ENTRY    = 5;
  localparam int FLAG_CODE_LIMIT    = 6;
  localparam int FLAG_NO_EYE        = 7;

endpackage
