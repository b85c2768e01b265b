// Training and tracking sequencer
//
// Training runs in phases that each advance at the end of a burst, when the shared clock gate has
// closed: sampler trim with cal, a coarse and then fine sweep of the edge tap against the data
// samples of the same pulses (E1 and E2 are the first codes inside and past the data bit), a lock
// on the edge votes, and a sweep of the data tap over the PRBS payload that gives each lane's
// even and odd eye centres. Tracking then moves E1 and E2 together by a learned drift rate plus a
// proportional term of the net share of the trained lanes' votes, their difference on alternating E1 and
// E2 checks, each lane's deskew on its own votes against the mean and the edge phase trims on the
// even and odd votes. Every code is loaded in one cycle, nine words after the update strobe, so
// codes change only while the clock gate is closed. A lane whose data words hardly ever hold both
// levels in a sweep burst fails at once, a lane whose leader has no word to spare fails in the lock
// or the eye sweep, and the burst time-out restarts with each training phase.
module ermin_sequencer
  import ermin_pkg::*;
#(
  parameter int LANES = 4
) (
  input  logic                   wclk,
  input  logic                   rst_n,

  input  logic                   start,
  input  logic                   gate_closed,
  input  logic                   update,
  input  logic                   clock_burst,
  input  logic                   tracking_en,

  // settings
  input  logic [7:0]             vote_threshold,
  input  logic [7:0]             sweep_step,
  input  logic [7:0]             window_words,
  input  logic [7:0]             mismatch_limit,
  input  logic [7:0]             lock_bursts,
  input  logic [7:0]             eye_shift,
  input  logic [7:0]             eye_min_words,
  input  logic [4:0]             deskew_ratio,
  input  logic [4:0]             phase_ratio,
  // the TRACK_GAIN register, 3:0 codes at full agreement and 7:4 the rate shift
  input  logic [7:0]             track_gain,
  input  logic [3:0]             track_steps_max,

  // burst results of each lane
  input  logic [LANES-1:0]       participated,
  input  logic [LANES-1:0]       synced,
  input  logic [LANES-1:0][7:0]  late_even,
  input  logic [LANES-1:0][7:0]  early_even,
  input  logic [LANES-1:0][7:0]  late_odd,
  input  logic [LANES-1:0][7:0]  early_odd,
  input  logic [LANES-1:0][15:0] mismatches,
  input  logic [LANES-1:0][7:0]  agree_words,
  input  logic [LANES-1:0][15:0] errors_even,
  input  logic [LANES-1:0][15:0] errors_odd,
  input  logic [LANES-1:0][15:0] payload_words,
  input  logic [LANES-1:0]       trim_done,
  input  logic [LANES-1:0]       trim_saturated,
  input  logic [LANES-1:0]       stuck_data,
  input  logic [LANES-1:0]       leader_spare,

  // codes and controls
  output train_phase_t           phase,
  output logic [9:0]             coded,
  output logic [8:0]             codee,
  output logic [8:0]             edge_first,
  output logic [8:0]             edge_second,
  output logic                   check_e2,
  output logic                   hold_sync,
  output logic                   relaxed_sync,
  output logic                   trim_start,
  output logic [LANES-1:0]       cal_request,
  output logic [LANES-1:0][5:0]  deskew_data,
  output logic [LANES-1:0][5:0]  deskew_edge,
  output logic [LANES-1:0][3:0][4:0] phase_trim,
  output logic [LANES-1:0]       failed,
  output logic [LANES-1:0]       trained,
  output logic [LANES-1:0][7:0]  flags,
  output logic [LANES-1:0][8:0]  lane_first,
  output logic [LANES-1:0][8:0]  lane_second,
  output logic [LANES-1:0][1:0][9:0] eye_left,
  output logic [LANES-1:0][1:0][9:0] eye_right,
  output logic signed [11:0]     offset_mean
);

  // shared state
  train_phase_t        phase_next;
  logic [8:0]          e1, e1_next;
  logic [8:0]          e2, e2_next;
  logic [8:0]          sweep_code, sweep_code_next;
  logic                sweep_down, sweep_down_next;
  logic                retried, retried_next;
  logic [7:0]          fine_lane, fine_lane_next;
  logic                fine_side, fine_side_next;
  logic [8:0]          search_low, search_low_next;
  logic [8:0]          search_high, search_high_next;
  logic [9:0]          sweep_data, sweep_data_next;
  logic                sweep_shifted, sweep_shifted_next;
  logic [LANES-1:0][8:0] best_first, best_first_next;
  logic [LANES-1:0][8:0] best_second, best_second_next;
  logic [9:0]          eye_low, eye_low_next;
  logic [9:0]          eye_high, eye_high_next;
  logic [9:0]          eye_position, eye_position_next;
  logic [9:0]          eye_centre, eye_centre_next;
  logic [7:0]          eye_k, eye_k_next;
  logic [7:0]          eye_step, eye_step_next;
  logic                eye_on_left, eye_on_left_next;
  logic [7:0]          lock_count, lock_count_next;
  logic                parity, parity_next;
  logic signed [15:0]  acc_common, acc_common_next;
  logic signed [17:0]  rate, rate_next;
  logic [TRACK_RATE_FRACTION-1:0] rate_fraction, rate_fraction_next;
  logic signed [15:0]  acc_difference, acc_difference_next;
  logic signed [11:0]  offset_mean_next;
  logic                trim_start_next;
  logic                start_pending;
  logic                start_now;

  // lane state
  logic [LANES-1:0]        failed_next, trained_next;
  logic [LANES-1:0][7:0]   flags_next;
  logic [LANES-1:0]        first_found, first_found_next;
  logic [LANES-1:0]        second_found, second_found_next;
  logic [LANES-1:0][8:0]   coarse_first, coarse_first_next;
  logic [LANES-1:0][8:0]   coarse_second, coarse_second_next;
  logic [LANES-1:0][8:0]   lane_first_next, lane_second_next;
  logic [LANES-1:0][5:0]   deskew, deskew_next;
  logic [LANES-1:0][5:0]   deskew_data_next;
  logic [LANES-1:0][3:0][4:0] phase_trim_next;
  logic signed [LANES-1:0][15:0] acc_deskew, acc_deskew_next;
  logic signed [LANES-1:0][15:0] acc_phase, acc_phase_next;
  logic [LANES-1:0][8:0]   untrained_bursts, untrained_bursts_next;
  logic [LANES-1:0][2:0]   absent_bursts, absent_bursts_next;
  logic [LANES-1:0][1:0]   left_done, left_done_next;
  logic [LANES-1:0][1:0]   right_done, right_done_next;
  logic [LANES-1:0][1:0][9:0] eye_left_next, eye_right_next;

  // Arithmetic is 20 bits signed, which holds every code, vote sum, product and rate here, where int
  // would synthesise 32-bit adders and comparators.
  typedef logic signed [19:0] value_t;
  localparam value_t RATE_LIMIT = value_t'(TRACK_RATE_MAX <<< TRACK_RATE_FRACTION);

  // helpers
  function automatic logic [8:0] clamp_edge(input value_t value);
    if (value < 0)   return 9'd0;
    if (value > 511) return 9'd511;
    return 9'(value);
  endfunction

  function automatic logic [5:0] clamp_deskew(input value_t value);
    if (value < 0)  return 6'd0;
    if (value > 63) return 6'd63;
    return 6'(value);
  endfunction

  function automatic logic [4:0] clamp_trim(input value_t value);
    if (value < 0)  return 5'd0;
    if (value > 31) return 5'd31;
    return 5'(value);
  endfunction

  function automatic value_t votes_of(input logic [7:0] late, input logic [7:0] early);
    return value_t'(late) - value_t'(early);
  endfunction

  // products on narrow operands, since a product of two ints synthesises a 32-bit multiplier
  function automatic value_t scaled(input logic signed [13:0] value, input logic [4:0] ratio);
    logic signed [19:0] product;
    product = value * $signed({1'b0, ratio});
    return value_t'(product);
  endfunction

  function automatic value_t times_count(input logic signed [15:0] value, input logic [2:0] count);
    logic signed [19:0] product;
    product = value * $signed({1'b0, count});
    return value_t'(product);
  endfunction

  // mean over up to four lanes by shifts and a constant multiply, which synthesise small
  function automatic value_t mean_of(input value_t sum, input value_t count);
    if (LANES > 4) return (count > 0) ? sum / count : 0;
    case (count)
      1:       return sum;
      2:       return sum >>> 1;
      3:       return value_t'((34'($signed(18'(sum))) * 34'sd21846) >>> 16);
      4:       return sum >>> 2;
      default: return 0;
    endcase
  endfunction

  // one UI in edge codes, and the 15 ps end guard as 31/256 of it (125 ps x 31/256 = 15.1 ps)
  function automatic value_t guard_of(input logic [15:0] span);
    return value_t'((21'(span) * 21'd31) >>> 8);
  endfunction

  function automatic logic short_span(input value_t span, input value_t widest);
    return (4 * span < 3 * widest) || (2 * span < UI_CODES_TYPICAL);
  endfunction

  // a start waits for a closed gate, because it reloads every code
  assign start_now = (start || start_pending) && gate_closed;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)         start_pending <= 1'b0;
    else if (start_now) start_pending <= 1'b0;
    else if (start)     start_pending <= 1'b1;
  end

  logic usable_any;
  always_comb usable_any = |(~failed);

  // trim_done holds the last training's value until the searches restart on trim_start
  logic searches_restarted;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)          searches_restarted <= 1'b0;
    else if (start_now)  searches_restarted <= 1'b0;
    else if (trim_start) searches_restarted <= 1'b1;
  end

  // The share of net votes, full codes times net over total votes in 1/16 codes, comes from a
  // serial restoring division of eight steps that starts on update, and the codes follow on apply.
  // A combinational divider on the update's path made synthesis run for more than 15 minutes. The
  // quotient never exceeds 16 x full codes, so eight steps suffice.
  logic signed [13:0] share_net;
  logic [12:0]        share_total;
  logic [3:0]         share_full;
  logic [12:0]        share_magnitude;
  logic [3:0]         divide_count;
  logic [20:0]        divide_remainder;
  logic [20:0]        divide_divisor;
  logic [7:0]         divide_quotient;
  logic               divide_negative;
  logic               apply;

  always_comb begin
    share_net   = '0;
    share_total = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      if (!failed[lane] && synced[lane] && (phase == TRAIN_LOCK || trained[lane])) begin
        share_net   = share_net + 14'(votes_of(late_even[lane], early_even[lane]) + votes_of(late_odd[lane], early_odd[lane]));
        share_total = share_total + 13'(late_even[lane]) + 13'(early_even[lane]) + 13'(late_odd[lane]) + 13'(early_odd[lane]);
      end
    end
    share_full = (track_gain[3:0] == 4'd0) ? 4'd1 : track_gain[3:0];
    share_magnitude = (share_net < 0) ? 13'(-share_net) : 13'(share_net);
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      divide_count     <= 4'd0;
      divide_remainder <= '0;
      divide_divisor   <= '0;
      divide_quotient  <= '0;
      divide_negative  <= 1'b0;
      apply            <= 1'b0;
    end else if (start_now) begin
      // a division pending at a start would apply the last training's votes in CAL
      divide_count <= 4'd0;
      apply        <= 1'b0;
    end else begin
      apply <= (divide_count == 4'd1);
      if (update) begin
        divide_count     <= 4'd8;
        divide_remainder <= 21'(share_magnitude) * 21'({share_full, 4'd0});
        divide_divisor   <= 21'(share_total) << 7;
        divide_quotient  <= 8'd0;
        divide_negative  <= (share_net < 0);
      end else if (divide_count != 4'd0) begin
        if (divide_remainder >= divide_divisor) begin
          divide_remainder <= divide_remainder - divide_divisor;
          divide_quotient  <= {divide_quotient[6:0], 1'b1};
        end else begin
          divide_quotient  <= {divide_quotient[6:0], 1'b0};
        end
        divide_divisor <= divide_divisor >> 1;
        divide_count   <= divide_count - 4'd1;
      end
    end
  end

  always_comb begin
    value_t usable_count;
    value_t sum_votes;
    value_t threshold;
    value_t share;
    value_t moves;
    value_t carry_limit;
    value_t rate_shift;
    value_t rate_value;
    value_t rate_moves;
    value_t vote_total;
    value_t step;
    value_t span;
    value_t reference_first;
    value_t reference_span;
    value_t delta [LANES];
    value_t sum_delta;
    value_t sum_span;
    value_t first_mean;
    value_t guard;
    value_t edge_a;
    value_t edge_b;
    value_t lane_votes [LANES];
    value_t lane_total [LANES];
    value_t phase_votes;
    value_t offset_even;
    value_t offset_odd;
    value_t offset_common [LANES];
    value_t offset_sum;
    value_t count;
    value_t position;
    logic all_done;
    logic any_missing;
    logic reference_set;
    logic clean;
    logic [1:0] done_left;
    logic [1:0] done_right;
    logic [1:0][9:0] edges_left;
    logic [1:0][9:0] edges_right;
    logic [3:0][4:0] trims;

    // hold by default
    phase_next          = phase;
    e1_next             = e1;
    e2_next             = e2;
    sweep_code_next     = sweep_code;
    sweep_down_next     = sweep_down;
    retried_next        = retried;
    fine_lane_next      = fine_lane;
    fine_side_next      = fine_side;
    search_low_next     = search_low;
    search_high_next    = search_high;
    sweep_data_next     = sweep_data;
    sweep_shifted_next  = sweep_shifted;
    best_first_next     = best_first;
    best_second_next    = best_second;
    eye_low_next        = eye_low;
    eye_high_next       = eye_high;
    eye_position_next   = eye_position;
    eye_centre_next     = eye_centre;
    eye_k_next          = eye_k;
    eye_step_next       = eye_step;
    eye_on_left_next    = eye_on_left;
    lock_count_next     = lock_count;
    parity_next         = parity;
    acc_common_next     = acc_common;
    rate_next           = rate;
    rate_fraction_next  = rate_fraction;
    acc_difference_next = acc_difference;
    offset_mean_next    = offset_mean;
    trim_start_next     = 1'b0;
    failed_next         = failed;
    trained_next        = trained;
    flags_next          = flags;
    first_found_next    = first_found;
    second_found_next   = second_found;
    coarse_first_next   = coarse_first;
    coarse_second_next  = coarse_second;
    lane_first_next     = lane_first;
    lane_second_next    = lane_second;
    deskew_next         = deskew;
    deskew_data_next    = deskew_data;
    phase_trim_next     = phase_trim;
    acc_deskew_next     = acc_deskew;
    acc_phase_next      = acc_phase;
    untrained_bursts_next = untrained_bursts;
    absent_bursts_next  = absent_bursts;
    left_done_next      = left_done;
    right_done_next     = right_done;
    eye_left_next       = eye_left;
    eye_right_next      = eye_right;

    threshold = value_t'(vote_threshold);
    rate_shift = (value_t'(track_gain[7:4]) > value_t'(TRACK_RATE_FRACTION)) ? value_t'(TRACK_RATE_FRACTION)
               : value_t'(track_gain[7:4]);
    moves       = 0;
    share       = 0;
    carry_limit = 0;
    rate_value  = 0;
    rate_moves  = 0;
    vote_total  = 0;
    step      = (sweep_step == 8'd0) ? 1 : value_t'(sweep_step);
    usable_count = 0;
    sum_votes    = 0;
    span         = value_t'(e2) - value_t'(e1);
    reference_first = 0;
    reference_span  = 0;
    sum_delta    = 0;
    sum_span     = 0;
    first_mean   = 0;
    guard        = 0;
    edge_a       = 0;
    edge_b       = 0;
    phase_votes  = 0;
    offset_even  = 0;
    offset_odd   = 0;
    offset_sum   = 0;
    count        = 0;
    position     = 0;
    all_done     = 1'b1;
    any_missing  = 1'b0;
    reference_set = 1'b0;
    clean         = 1'b0;
    done_left     = 2'b00;
    done_right    = 2'b00;
    edges_left    = '0;
    edges_right   = '0;
    trims         = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      delta[lane]         = 0;
      lane_votes[lane]    = 0;
      lane_total[lane]    = 0;
      offset_common[lane] = 0;
    end

    // time-out on the clock-lane bursts of one training phase
    if (clock_burst && phase != TRAIN_IDLE && phase != TRAIN_TRACK) begin
      for (int lane = 0; lane < LANES; lane++) begin
        if (!failed[lane] && !trained[lane]) begin
          if (untrained_bursts[lane] >= 9'(BURST_TIMEOUT_BURSTS - 1)) begin
            failed_next[lane] = 1'b1;
            flags_next[lane] = flags_next[lane] | (8'd1 << FLAG_BURST_TIMEOUT);
          end
          untrained_bursts_next[lane] = untrained_bursts[lane] + 9'd1;
        end
      end
    end

    // saturated sampler trims fail their lane at once
    if (phase == TRAIN_CAL) begin
      for (int lane = 0; lane < LANES; lane++) begin
        if (trim_saturated[lane] && !failed[lane]) begin
          failed_next[lane] = 1'b1;
          flags_next[lane] = flags_next[lane] | (8'd1 << FLAG_TRIM_SATURATE);
        end
      end
    end

    // A lane that sits out training bursts that other lanes run fails, so that the others need not
    // wait for the burst time-out.
    if (apply && phase != TRAIN_IDLE && phase != TRAIN_TRACK && |participated) begin
      for (int lane = 0; lane < LANES; lane++) begin
        if (!failed_next[lane]) begin
          if (participated[lane]) begin
            absent_bursts_next[lane] = 3'd0;
          end else if (int'(absent_bursts[lane]) >= ABSENT_BURSTS_LIMIT - 1) begin
            failed_next[lane] = 1'b1;
            flags_next[lane] = flags_next[lane] | (8'd1 << FLAG_BURST_TIMEOUT);
          end else begin
            absent_bursts_next[lane] = absent_bursts[lane] + 3'd1;
          end
        end
      end
    end

    if (start_now) begin
      phase_next          = TRAIN_CAL;
      trim_start_next     = 1'b1;
      e1_next             = CODE_E_RESET;
      e2_next             = CODE_E_RESET;
      sweep_code_next     = CODE_E_RESET;
      sweep_down_next     = 1'b0;
      retried_next        = 1'b0;
      sweep_data_next     = CODE_D_RESET;
      sweep_shifted_next  = 1'b0;
      lock_count_next     = 8'd0;
      parity_next         = 1'b0;
      acc_common_next     = 16'sd0;
      rate_next           = 18'sd0;
      rate_fraction_next  = '0;
      acc_difference_next = 16'sd0;
      offset_mean_next    = 12'sd0;
      failed_next         = '0;
      trained_next        = '0;
      flags_next          = '0;
      first_found_next    = '0;
      second_found_next   = '0;
      untrained_bursts_next = '0;
      absent_bursts_next  = '0;
      for (int lane = 0; lane < LANES; lane++) begin
        deskew_next[lane]      = DESKEW_MID;
        deskew_data_next[lane] = DESKEW_MID;
        phase_trim_next[lane] = {4{PHASE_TRIM_MID}};
        acc_deskew_next[lane] = 16'sd0;
        acc_phase_next[lane]  = 16'sd0;
      end
    end else if (apply) begin
      // A lane held in SYNC through a sweep burst without a change in its data bits has stuck HS data,
      // and fails at once so that its missing agreement cannot stretch the sweep for every lane.
      if (phase == TRAIN_EDGE || phase == TRAIN_FINE) begin
        for (int lane = 0; lane < LANES; lane++) begin
          if (!failed_next[lane] && participated[lane] && stuck_data[lane]) begin
            failed_next[lane] = 1'b1;
            flags_next[lane]  = flags_next[lane] | (8'd1 << FLAG_NO_PAIR);
          end
        end
      end

      // A lane that missed its leader in the eye sweep would count the missing sync as an eye edge,
      // and one whose leader has no word to spare would miss it in some later burst. Such a lane
      // fails in the lock or the eye sweep, and so does a lane without a strict sync in the lock.
      if (phase == TRAIN_LOCK || phase == TRAIN_EYE) begin
        for (int lane = 0; lane < LANES; lane++) begin
          if (!failed_next[lane] && participated[lane]
              && (!leader_spare[lane] || (phase == TRAIN_LOCK && !synced[lane]))) begin
            failed_next[lane] = 1'b1;
            flags_next[lane]  = flags_next[lane] | (8'd1 << FLAG_SYNC_TIMEOUT);
          end
        end
      end

      for (int lane = 0; lane < LANES; lane++)
        if (!failed_next[lane]) usable_count++;

      case (phase)

        // sampler trims, the lanes held in SYNC with cal
        TRAIN_CAL: begin
          for (int lane = 0; lane < LANES; lane++)
            if (!failed_next[lane] && (!trim_done[lane] || !searches_restarted)) all_done = 1'b0;
          if (all_done) begin
            phase_next      = TRAIN_EDGE;
            sweep_code_next = sweep_data[9:1];
            sweep_down_next = 1'b0;
            retried_next    = 1'b0;
          end
        end

        // coarse edge sweep, up from the data code for E2 and then down for E1
        TRAIN_EDGE: begin
          for (int lane = 0; lane < LANES; lane++) begin
            if (!failed_next[lane]) begin
              if (agree_words[lane] < window_words) begin
                any_missing = 1'b1;
              end else if (mismatches[lane] > 16'(mismatch_limit)) begin
                if (!sweep_down && !second_found[lane]) begin
                  second_found_next[lane]  = 1'b1;
                  coarse_second_next[lane] = sweep_code;
                end
                if (sweep_down && !first_found[lane]) begin
                  first_found_next[lane]  = 1'b1;
                  coarse_first_next[lane] = sweep_code;
                end
              end
            end
          end
          for (int lane = 0; lane < LANES; lane++)
            if (!failed_next[lane] && !(sweep_down ? (first_found_next[lane] || !second_found[lane])
                                                   : second_found_next[lane]))
              all_done = 1'b0;

          if (any_missing && !retried) begin
            retried_next = 1'b1;
          end else begin
            retried_next = 1'b0;
            if (!sweep_down) begin
              if (all_done || value_t'(sweep_code) + step > value_t'(CODE_E_MAX)) begin
                sweep_down_next = 1'b1;
                sweep_code_next = clamp_edge(value_t'(sweep_data[9:1]) - step);
              end else begin
                sweep_code_next = clamp_edge(value_t'(sweep_code) + step);
              end
            end else begin
              if (all_done || value_t'(sweep_code) < step) begin
                // A lane without a pair gets an empty window, so it counts as short and the retry or
                // its first pass's pair decides.
                for (int lane = 0; lane < LANES; lane++) begin
                  if (!(first_found_next[lane] && second_found_next[lane])) begin
                    coarse_first_next[lane]  = 9'd0;
                    coarse_second_next[lane] = 9'd0;
                  end
                end
                // E1 is the first code inside, E2 the first code past the bit
                for (int lane = 0; lane < LANES; lane++) begin
                  lane_first_next[lane]  = clamp_edge(value_t'(coarse_first_next[lane]) + step);
                  lane_second_next[lane] = coarse_second_next[lane];
                end
                // the first fine code is one above the first usable lane's coarse E1 window start
                phase_next     = TRAIN_FINE;
                fine_side_next = 1'b0;
                retried_next   = 1'b0;
                fine_lane_next = 8'(LANES);
                for (int lane = LANES - 1; lane >= 0; lane--)
                  if (!failed_next[lane]) fine_lane_next = 8'(lane);
                for (int lane = 0; lane < LANES; lane++) begin
                  if (int'(fine_lane_next) == lane) begin
                    search_low_next  = coarse_first_next[lane];
                    search_high_next = clamp_edge(value_t'(coarse_first_next[lane]) + step);
                  end
                end
                sweep_code_next = 9'((value_t'(search_low_next) + value_t'(search_high_next)) >>> 1);
              end else begin
                sweep_code_next = clamp_edge(value_t'(sweep_code) - step);
              end
            end
          end
        end

        // single codes inside each lane's coarse windows
        TRAIN_FINE: begin
          // binary search of one lane's window at a time, E1 (the first code inside) and then E2
          all_done = (int'(fine_lane) >= LANES);
          for (int lane = 0; lane < LANES; lane++) begin
            if (int'(fine_lane) == lane) begin
              if (agree_words[lane] < window_words && !retried) begin
                retried_next = 1'b1;
              end else begin
                retried_next = 1'b0;
                clean = (agree_words[lane] >= window_words) && (mismatches[lane] <= 16'(mismatch_limit));
                if (fine_side ? !clean : clean) search_high_next = sweep_code;
                else                             search_low_next  = sweep_code;
              end
            end
          end

          if (!all_done && value_t'(search_high_next) - value_t'(search_low_next) <= 1) begin
            for (int lane = 0; lane < LANES; lane++) begin
              if (int'(fine_lane) == lane) begin
                if (!fine_side) lane_first_next[lane]  = search_high_next;
                else            lane_second_next[lane] = search_high_next;
              end
            end
            if (!fine_side) begin
              fine_side_next = 1'b1;
            end else begin
              fine_side_next = 1'b0;
              fine_lane_next = 8'(LANES);
              for (int lane = LANES - 1; lane >= 0; lane--)
                if (lane > int'(fine_lane) && !failed_next[lane]) fine_lane_next = 8'(lane);
            end
            all_done = (int'(fine_lane_next) >= LANES);
            for (int lane = 0; lane < LANES; lane++) begin
              if (int'(fine_lane_next) == lane) begin
                if (!fine_side_next) begin
                  search_low_next  = coarse_first[lane];
                  search_high_next = clamp_edge(value_t'(coarse_first[lane]) + step);
                end else begin
                  search_low_next  = clamp_edge(value_t'(coarse_second[lane]) - step);
                  search_high_next = coarse_second[lane];
                end
              end
            end
          end
          if (!all_done) sweep_code_next = 9'((value_t'(search_low_next) + value_t'(search_high_next)) >>> 1);

          // A lane whose data sample sat on one of its own crossings sees a short, noisy bit. The
          // sweep then runs once more with the data tap moved by about half a UI, each lane keeps the
          // longer of its two bits (the crossing codes do not depend on the data tap), and a lane
          // still short fails.
          if (all_done && sweep_shifted) begin
            for (int lane = 0; lane < LANES; lane++) begin
              if (value_t'(best_second[lane]) - value_t'(best_first[lane])
                  > value_t'(lane_second_next[lane]) - value_t'(lane_first_next[lane])) begin
                lane_first_next[lane]  = best_first[lane];
                lane_second_next[lane] = best_second[lane];
              end
            end
          end
          if (all_done) begin
            edge_a = 0;
            for (int lane = 0; lane < LANES; lane++)
              if (!failed_next[lane] && value_t'(lane_second_next[lane]) - value_t'(lane_first_next[lane]) > edge_a)
                edge_a = value_t'(lane_second_next[lane]) - value_t'(lane_first_next[lane]);
            // a lane is short under 3/4 of the widest lane's span or under half a typical UI
            edge_b = 0;
            for (int lane = 0; lane < LANES; lane++)
              if (!failed_next[lane] && short_span(value_t'(lane_second_next[lane]) - value_t'(lane_first_next[lane]), edge_a))
                edge_b = 1;
            // The retry moves the data tap by a fixed half UI, since every lane may be short.
            if (edge_b == 1 && !sweep_shifted) begin
              all_done           = 1'b0;
              sweep_shifted_next = 1'b1;
              best_first_next    = lane_first_next;
              best_second_next   = lane_second_next;
              sweep_data_next    = 10'(value_t'(CODE_D_RESET) + UI_CODES_TYPICAL);
              phase_next         = TRAIN_EDGE;
              sweep_code_next    = 9'((value_t'(CODE_D_RESET) + value_t'(UI_CODES_TYPICAL)) >>> 1);
              sweep_down_next    = 1'b0;
              retried_next       = 1'b0;
              first_found_next   = '0;
              second_found_next  = '0;
            end else begin
              for (int lane = 0; lane < LANES; lane++)
                if (!failed_next[lane] && short_span(value_t'(lane_second_next[lane]) - value_t'(lane_first_next[lane]), edge_a)) begin
                  failed_next[lane] = 1'b1;
                  flags_next[lane]  = flags_next[lane] | (8'd1 << FLAG_NO_PAIR);
                end
            end
          end

          if (all_done) begin
            // shared E1 and E2 from the lanes' codes taken modulo one UI
            usable_count = 0;
            for (int lane = 0; lane < LANES; lane++)
              if (!failed_next[lane]) usable_count++;
            for (int lane = 0; lane < LANES; lane++) begin
              if (!failed_next[lane]) begin
                if (!reference_set) begin
                  reference_set   = 1'b1;
                  reference_first = value_t'(lane_first_next[lane]);
                  reference_span  = value_t'(lane_second_next[lane]) - value_t'(lane_first_next[lane]);
                end
              end
            end
            for (int lane = 0; lane < LANES; lane++) begin
              if (!failed_next[lane]) begin
                delta[lane] = value_t'(lane_first_next[lane]) - reference_first;
                if (2 * delta[lane] > reference_span)  delta[lane] = delta[lane] - reference_span;
                if (2 * delta[lane] < -reference_span) delta[lane] = delta[lane] + reference_span;
                sum_delta = sum_delta + delta[lane];
                sum_span  = sum_span + value_t'(lane_second_next[lane]) - value_t'(lane_first_next[lane]);
              end
            end
            if (usable_count > 0) begin
              first_mean = reference_first + mean_of(sum_delta, usable_count);
              span       = mean_of(sum_span, usable_count);
              for (int lane = 0; lane < LANES; lane++) begin
                if (!failed_next[lane]) begin
                  deskew_next[lane] = clamp_deskew(value_t'(DESKEW_MID)
                                    + (scaled(14'(delta[lane] - mean_of(sum_delta, usable_count)), deskew_ratio) >>> 4));
                  deskew_data_next[lane] = deskew_next[lane];
                end
              end
              guard = guard_of(16'(span));
              if (first_mean < guard) first_mean = first_mean + span;
              if (first_mean + span > value_t'(CODE_E_MAX) - guard) first_mean = first_mean - span;
              e1_next = clamp_edge(first_mean);
              e2_next = clamp_edge(first_mean + span);
            end
            phase_next          = TRAIN_LOCK;
            lock_count_next     = 8'd0;
            parity_next         = 1'b0;
            acc_common_next     = 16'sd0;
            rate_next           = 18'sd0;
            rate_fraction_next  = '0;
            acc_difference_next = 16'sd0;
          end

        end

        // tracking, during the lock before the eye sweep and for ever after training
        TRAIN_LOCK, TRAIN_TRACK: begin
          count = 0;
          for (int lane = 0; lane < LANES; lane++) begin
            lane_votes[lane] = votes_of(late_even[lane], early_even[lane]) + votes_of(late_odd[lane], early_odd[lane]);
            lane_total[lane] = value_t'(late_even[lane]) + value_t'(early_even[lane]) + value_t'(late_odd[lane]) + value_t'(early_odd[lane]);
            if (!failed_next[lane] && synced[lane] && (phase == TRAIN_LOCK || trained[lane])) begin
              sum_votes  = sum_votes + lane_votes[lane];
              vote_total = vote_total + lane_total[lane];
              count++;
            end
          end

          // The learned rate moves the pair in every tracking burst, also in one without votes.
          if ((count > 0 || (phase == TRAIN_TRACK && |(trained & ~failed_next)))
              && (tracking_en || phase == TRAIN_LOCK)) begin
            edge_a = value_t'(e1);
            edge_b = value_t'(e2);

            // Proportional move of the full codes times the net share of the votes, in 1/16 codes, so the
            // gain is the same whether the sync byte or the payload votes. Late votes move the pair earlier.
            if (count > 0 && vote_total > 0) begin
              share    = divide_negative ? -value_t'(divide_quotient) : value_t'(divide_quotient);
              position = value_t'(acc_common) + share;
              // whole codes toward zero, at most track_steps_max of them
              moves = ((position < 0) ? -position : position) >>> 4;
              if (moves > value_t'(track_steps_max)) moves = value_t'(track_steps_max);
              if (position < 0) begin
                position = position + 16 * moves;
                moves    = -moves;
              end else begin
                position = position - 16 * moves;
              end
              // Carry at most one burst's steps, so that a run at the step limit cannot wind up a
              // backlog that overshoots when the drift turns.
              carry_limit = 16 * value_t'(track_steps_max);
              if (position > carry_limit)  position = carry_limit;
              if (position < -carry_limit) position = -carry_limit;
              acc_common_next = 16'(position);
            end

            // Drift rate in codes a burst with TRACK_RATE_FRACTION fraction bits, integrated only in
            // tracking and held in a burst with too few votes to tell the drift from noise.
            rate_value = (rate_shift > 0) ? value_t'(rate) : 0;
            if (phase == TRAIN_TRACK && rate_shift > 0 && vote_total >= value_t'(TRACK_RATE_VOTES_MIN))
              rate_value = rate_value + ((share <<< (TRACK_RATE_FRACTION - 4)) >>> rate_shift);
            if (rate_value > RATE_LIMIT)  rate_value = RATE_LIMIT;
            if (rate_value < -RATE_LIMIT) rate_value = -RATE_LIMIT;
            rate_next  = 18'(rate_value);
            position   = value_t'(rate_fraction) + rate_value;
            rate_moves = position >>> TRACK_RATE_FRACTION;
            rate_fraction_next = TRACK_RATE_FRACTION'(position);

            edge_a = edge_a - moves - rate_moves;
            edge_b = edge_b - moves - rate_moves;

            // difference, late at E1 and early at E2 mean the bit is longer than E2 - E1
            if (parity) position = value_t'(acc_difference) - sum_votes;
            else        position = value_t'(acc_difference) + sum_votes;
            if (position >= 2 * threshold) begin
              edge_b = edge_b + 1;
              acc_difference_next = 16'sd0;
            end else if (position <= -2 * threshold) begin
              edge_b = edge_b - 1;
              acc_difference_next = 16'sd0;
            end else begin
              acc_difference_next = 16'(position);
            end

            // end guard, both codes move by one UI
            span  = edge_b - edge_a;
            guard = guard_of(16'(span));
            if (edge_a < guard) begin
              edge_a = edge_a + span;
              edge_b = edge_b + span;
            end else if (edge_b > value_t'(CODE_E_MAX) - guard) begin
              edge_a = edge_a - span;
              edge_b = edge_b - span;
            end
            e1_next = clamp_edge(edge_a);
            e2_next = clamp_edge(edge_b);

            // each lane's deskew and edge phase trims
            for (int lane = 0; lane < LANES; lane++) begin
              if (!failed_next[lane] && synced[lane] && (phase == TRAIN_LOCK || trained[lane])) begin
                position = value_t'(acc_deskew[lane]) + times_count(16'(lane_votes[lane]), 3'(count)) - sum_votes;
                if (position >= times_count(16'(threshold), 3'(count)) || position <= -times_count(16'(threshold), 3'(count))) begin
                  if (position > 0) position = -1;
                  else              position = 1;
                  if (value_t'(deskew[lane]) + position < 0 || value_t'(deskew[lane]) + position > 63)
                    flags_next[lane] = flags_next[lane] | (8'd1 << FLAG_CODE_LIMIT);
                  deskew_next[lane] = clamp_deskew(value_t'(deskew[lane]) + position);
                  deskew_data_next[lane] = clamp_deskew(value_t'(deskew_data[lane]) + position);
                  acc_deskew_next[lane] = 16'sd0;
                end else begin
                  acc_deskew_next[lane] = 16'(position);
                end

                phase_votes = value_t'(acc_phase[lane]) + votes_of(late_even[lane], early_even[lane])
                            - votes_of(late_odd[lane], early_odd[lane]);
                if (phase_votes >= threshold || phase_votes <= -threshold) begin
                  if (phase_votes > 0) phase_votes = -1;
                  else                 phase_votes = 1;
                  trims = phase_trim[lane];
                  if (value_t'(trims[2]) + phase_votes < 0 || value_t'(trims[2]) + phase_votes > 31
                      || value_t'(trims[3]) - phase_votes < 0 || value_t'(trims[3]) - phase_votes > 31)
                    flags_next[lane] = flags_next[lane] | (8'd1 << FLAG_CODE_LIMIT);
                  trims[2] = clamp_trim(value_t'(trims[2]) + phase_votes);
                  trims[3] = clamp_trim(value_t'(trims[3]) - phase_votes);
                  phase_trim_next[lane] = trims;
                  acc_phase_next[lane] = 16'sd0;
                end else begin
                  acc_phase_next[lane] = 16'(phase_votes);
                end
              end
            end
          end

          // Hold the mean deskew of the lanes in the loop at mid code, because a common deskew move
          // and an opposite move of E1 and E2 cancel and would otherwise let every lane drift to an end.
          if (count > 0) begin
            position = 0;
            for (int lane = 0; lane < LANES; lane++)
              if (!failed_next[lane] && (phase == TRAIN_LOCK || trained[lane]))
                position = position + value_t'(deskew_next[lane]) - value_t'(DESKEW_MID);
            if (position >= usable_count || position <= -usable_count) begin
              for (int lane = 0; lane < LANES; lane++) begin
                if (!failed_next[lane] && (phase == TRAIN_LOCK || trained[lane])) begin
                  deskew_next[lane]      = clamp_deskew(value_t'(deskew_next[lane]) - ((position > 0) ? 1 : -1));
                  deskew_data_next[lane] = clamp_deskew(value_t'(deskew_data_next[lane]) - ((position > 0) ? 1 : -1));
                end
              end
            end
          end

          parity_next = !parity;

          if (phase == TRAIN_LOCK) begin
            lock_count_next = lock_count + 8'd1;
            if (lock_count + 8'd1 >= lock_bursts) begin
              phase_next       = TRAIN_EYE;
              parity_next      = 1'b0;
              eye_centre_next  = 10'(value_t'(e1_next) + value_t'(e2_next));
              eye_k_next       = 8'd1;
              // steps of one UI over 2^eye_shift, so the sweep takes as many bursts at every corner
              edge_a = (2 * (value_t'(e2_next) - value_t'(e1_next))) >>> eye_shift;
              if (edge_a < 1) edge_a = 1;
              eye_step_next     = 8'(edge_a);
              eye_low_next      = 10'(value_t'(e1_next) + value_t'(e2_next));
              eye_high_next     = 10'(value_t'(e1_next) + value_t'(e2_next));
              eye_on_left_next  = 1'b1;
              eye_position_next = 10'(value_t'(e1_next) + value_t'(e2_next) - edge_a);
              for (int lane = 0; lane < LANES; lane++) begin
                left_done_next[lane]  = 2'b00;
                right_done_next[lane] = 2'b00;
                eye_left_next[lane]  = {2{10'(value_t'(e1_next) + value_t'(e2_next))}};
                eye_right_next[lane] = {2{10'(value_t'(e1_next) + value_t'(e2_next))}};
              end
            end
          end
        end

        // data tap sweep over the payload from the centre outward, even and odd bits apart
        TRAIN_EYE: begin
          for (int lane = 0; lane < LANES; lane++) begin
            if (!failed_next[lane] && participated[lane]) begin
              done_left   = left_done[lane];
              done_right  = right_done[lane];
              edges_left  = eye_left_next[lane];
              edges_right = eye_right_next[lane];
              for (int side = 0; side < 2; side++) begin
                clean = synced[lane] && (payload_words[lane] >= 16'(eye_min_words))
                      && ((side == 0) ? (errors_even[lane] == 16'd0) : (errors_odd[lane] == 16'd0));
                if (eye_on_left && !done_left[side]) begin
                  if (clean) edges_left[side] = eye_position;
                  else       done_left[side]  = 1'b1;
                end
                if (!eye_on_left && !done_right[side]) begin
                  if (clean) edges_right[side] = eye_position;
                  else       done_right[side]  = 1'b1;
                end
              end
              left_done_next[lane]  = done_left;
              right_done_next[lane] = done_right;
              eye_left_next[lane]   = edges_left;
              eye_right_next[lane]  = edges_right;
            end
          end

          // a side stays active while a usable lane is still clean there and the next position is on the line
          if (eye_on_left) eye_low_next = eye_position;
          else             eye_high_next = eye_position;
          edge_a = 0;
          edge_b = 0;
          for (int lane = 0; lane < LANES; lane++) begin
            if (!failed_next[lane] && left_done_next[lane] != 2'b11 && value_t'(eye_low_next) >= value_t'(eye_step))
              edge_a = 1;
            if (!failed_next[lane] && right_done_next[lane] != 2'b11 && value_t'(eye_high_next) + value_t'(eye_step) <= 1023)
              edge_b = 1;
          end
          if (eye_on_left && edge_b == 1)       eye_on_left_next = 1'b0;
          else if (!eye_on_left && edge_a == 1) eye_on_left_next = 1'b1;
          position = eye_on_left_next ? value_t'(eye_low_next) - value_t'(eye_step) : value_t'(eye_high_next) + value_t'(eye_step);
          eye_k_next = (eye_k == 8'hFF) ? eye_k : eye_k + 8'd1;

          if ((edge_a == 0 && edge_b == 0) || eye_k == 8'hFF) begin
            // offsets of the even and odd eye centres from the lock point, in half steps
            offset_sum = 0;
            count      = 0;
            for (int lane = 0; lane < LANES; lane++) begin
              if (!failed_next[lane]) begin
                edges_left  = eye_left_next[lane];
                edges_right = eye_right_next[lane];
                offset_even = (value_t'(edges_left[0]) + value_t'(edges_right[0]) - 2 * value_t'(eye_centre)) >>> 1;
                offset_odd  = (value_t'(edges_left[1]) + value_t'(edges_right[1]) - 2 * value_t'(eye_centre)) >>> 1;
                offset_common[lane] = (offset_even + offset_odd) >>> 1;
                offset_sum = offset_sum + offset_common[lane];
                count++;
                trims    = phase_trim_next[lane];
                trims[0] = clamp_trim(value_t'(PHASE_TRIM_MID) + (scaled(14'(offset_even - offset_odd), phase_ratio) >>> 6));
                trims[1] = clamp_trim(value_t'(PHASE_TRIM_MID) - (scaled(14'(offset_even - offset_odd), phase_ratio) >>> 6));
                phase_trim_next[lane] = trims;
                if ((edges_left[0] == eye_centre && edges_right[0] == eye_centre)
                    || (edges_left[1] == eye_centre && edges_right[1] == eye_centre)) begin
                  failed_next[lane] = 1'b1;
                  flags_next[lane] = flags_next[lane] | (8'd1 << FLAG_NO_EYE);
                end
              end
            end
            if (count > 0) begin
              offset_mean_next = 12'(mean_of(offset_sum, count));
              for (int lane = 0; lane < LANES; lane++)
                if (!failed_next[lane])
                  deskew_data_next[lane] = clamp_deskew(value_t'(deskew[lane])
                                         + (scaled(14'(offset_common[lane] - mean_of(offset_sum, count)), deskew_ratio) >>> 5));
            end
            for (int lane = 0; lane < LANES; lane++)
              trained_next[lane] = !failed_next[lane];
            phase_next = TRAIN_TRACK;
          end else begin
            eye_position_next = 10'(position);
          end
        end

        default: ;
      endcase
    end

    if (!usable_any && phase != TRAIN_IDLE && phase != TRAIN_TRACK && !start_now) phase_next = TRAIN_TRACK;

    // the time-out restarts with every training phase
    if (phase_next != phase) untrained_bursts_next = '0;
  end

  // outputs from state
  always_comb begin
    value_t data_code;
    data_code = value_t'(e1) + value_t'(e2) + value_t'(offset_mean);
    if (phase == TRAIN_EYE)                 coded = eye_position;
    else if (phase == TRAIN_IDLE || phase == TRAIN_CAL
             || phase == TRAIN_EDGE || phase == TRAIN_FINE) coded = sweep_data;
    else if (data_code < 0)                 coded = 10'd0;
    else if (data_code > 1023)              coded = 10'd1023;
    else                                    coded = 10'(data_code);

    if (phase == TRAIN_EDGE || phase == TRAIN_FINE) codee = sweep_code;
    else if (phase == TRAIN_LOCK || phase == TRAIN_TRACK) codee = parity ? e2 : e1;
    else if (phase == TRAIN_EYE)                           codee = e1;
    else                                                   codee = CODE_E_RESET;

    check_e2  = parity && (phase == TRAIN_LOCK || phase == TRAIN_TRACK);
    hold_sync = (phase == TRAIN_CAL) || (phase == TRAIN_EDGE) || (phase == TRAIN_FINE);
    relaxed_sync = (phase == TRAIN_EYE);
    for (int lane = 0; lane < LANES; lane++)
      cal_request[lane] = (phase == TRAIN_CAL) && (!trim_done[lane] || !searches_restarted) && !failed[lane];
  end

  assign edge_first  = e1;
  assign edge_second = e2;
  assign deskew_edge = deskew;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      phase            <= TRAIN_IDLE;
      e1               <= CODE_E_RESET;
      e2               <= CODE_E_RESET;
      sweep_code       <= CODE_E_RESET;
      sweep_down       <= 1'b0;
      retried          <= 1'b0;
      fine_lane        <= 8'd0;
      fine_side        <= 1'b0;
      search_low       <= 9'd0;
      search_high      <= 9'd0;
      sweep_data       <= CODE_D_RESET;
      sweep_shifted    <= 1'b0;
      best_first       <= '0;
      best_second      <= '0;
      eye_low          <= CODE_D_RESET;
      eye_high         <= CODE_D_RESET;
      eye_position     <= CODE_D_RESET;
      eye_centre       <= CODE_D_RESET;
      eye_k            <= 8'd0;
      eye_step         <= 8'd1;
      eye_on_left      <= 1'b1;
      lock_count       <= 8'd0;
      parity           <= 1'b0;
      acc_common       <= 16'sd0;
      rate             <= 18'sd0;
      rate_fraction    <= '0;
      acc_difference   <= 16'sd0;
      offset_mean      <= 12'sd0;
      trim_start       <= 1'b0;
      failed           <= '0;
      trained          <= '0;
      flags            <= '0;
      first_found      <= '0;
      second_found     <= '0;
      coarse_first     <= '0;
      coarse_second    <= '0;
      lane_first       <= '0;
      lane_second      <= '0;
      untrained_bursts <= '0;
      absent_bursts    <= '0;
      left_done        <= '0;
      right_done       <= '0;
      eye_left         <= '0;
      eye_right        <= '0;
      acc_deskew       <= '0;
      acc_phase        <= '0;
      for (int lane = 0; lane < LANES; lane++) begin
        deskew[lane]      <= DESKEW_MID;
        deskew_data[lane] <= DESKEW_MID;
        phase_trim[lane]  <= {4{PHASE_TRIM_MID}};
      end
    end else begin
      phase            <= phase_next;
      e1               <= e1_next;
      e2               <= e2_next;
      sweep_code       <= sweep_code_next;
      sweep_down       <= sweep_down_next;
      retried          <= retried_next;
      fine_lane        <= fine_lane_next;
      fine_side        <= fine_side_next;
      search_low       <= search_low_next;
      search_high      <= search_high_next;
      sweep_data       <= sweep_data_next;
      sweep_shifted    <= sweep_shifted_next;
      best_first       <= best_first_next;
      best_second      <= best_second_next;
      eye_low          <= eye_low_next;
      eye_high         <= eye_high_next;
      eye_position     <= eye_position_next;
      eye_centre       <= eye_centre_next;
      eye_k            <= eye_k_next;
      eye_step         <= eye_step_next;
      eye_on_left      <= eye_on_left_next;
      lock_count       <= lock_count_next;
      parity           <= parity_next;
      acc_common       <= acc_common_next;
      rate             <= rate_next;
      rate_fraction    <= rate_fraction_next;
      acc_difference   <= acc_difference_next;
      offset_mean      <= offset_mean_next;
      trim_start       <= trim_start_next;
      failed           <= failed_next;
      trained          <= trained_next;
      flags            <= flags_next;
      first_found      <= first_found_next;
      second_found     <= second_found_next;
      coarse_first     <= coarse_first_next;
      coarse_second    <= coarse_second_next;
      lane_first       <= lane_first_next;
      lane_second      <= lane_second_next;
      untrained_bursts <= untrained_bursts_next;
      absent_bursts    <= absent_bursts_next;
      left_done        <= left_done_next;
      right_done       <= right_done_next;
      eye_left         <= eye_left_next;
      eye_right        <= eye_right_next;
      acc_deskew       <= acc_deskew_next;
      acc_phase        <= acc_phase_next;
      deskew           <= deskew_next;
      deskew_data      <= deskew_data_next;
      phase_trim       <= phase_trim_next;
    end
  end

endmodule
