// Training and tracking sequencer
//
// Training runs in phases that each advance at the end of a burst: sampler trim with cal, a coarse
// and then fine sweep of the edge tap against the data samples of the same pulses, a lock on the
// edge votes, and a sweep of the data tap over the PRBS payload that gives each lane's even and odd
// eye centres. Tracking then moves E1 and E2 together by a learned drift rate plus a share of the
// trained lanes' net votes, their difference on alternating E1 and E2 checks, each lane's deskew
// on its own votes against the mean and the edge phase trims on the even and odd votes.
//
// The update after a burst is a short program over the burst gap, not one cycle of logic: a pass
// over the lanes, one lane a word clock, reads the burst results and sums the votes, a serial
// division gives the tracking share, and the steps of the phase follow through one adder and
// comparator chain. Each step reads its lane from registers that load a word clock ahead, and a
// scaled deskew or trim lands on the word clock after its product. The codes wait in shadow registers, which load in one cycle once the update is
// done and only while the clock gate is closed, so a burst never sees half an update and a burst
// that starts early keeps the old codes. The lanes hold their burst results while the update reads.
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
  output logic                   results_hold,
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

  localparam int LANE_BITS = (LANES > 1) ? $clog2(LANES) : 1;

  if (LANES > 4) begin : lane_limit
    $error("the mean of the lanes is written for at most four lanes");
  end

  // Every code, vote sum and difference here fits 14 bits signed; the rate and the scaled
  // offsets take 20.
  typedef logic signed [13:0] small_t;
  typedef logic signed [19:0] value_t;
  typedef logic [LANE_BITS-1:0] lane_t;
  localparam value_t RATE_LIMIT = value_t'(TRACK_RATE_MAX <<< TRACK_RATE_FRACTION);

  typedef enum logic [5:0] {
    STEP_IDLE,
    STEP_PASS,
    STEP_CAL,
    STEP_EDGE,
    STEP_EDGE_END,
    STEP_FINE,
    STEP_FINE_BEST,
    STEP_FINE_SHORT,
    STEP_FINE_DECIDE,
    STEP_FINE_REFERENCE,
    STEP_FINE_DELTA,
    STEP_FINE_DESKEW,
    STEP_FINE_GUARD,
    STEP_FINE_FIRST,
    STEP_FINE_CODES,
    STEP_MEAN,
    STEP_FINE_START,
    STEP_DIVIDE_SCALE,
    STEP_DIVIDE,
    STEP_TRACK_SHARE,
    STEP_TRACK_LIMIT,
    STEP_TRACK_EDGES,
    STEP_TRACK_SPAN,
    STEP_GUARD_TEST,
    STEP_TRACK_GUARD,
    STEP_TRACK_LANES,
    STEP_TRACK_HOLD,
    STEP_TRACK_END,
    STEP_EYE,
    STEP_EYE_OFFSETS,
    STEP_EYE_DESKEW,
    STEP_EYE_END,
    STEP_COMMIT
  } step_t;

  // mean operands
  localparam logic [1:0] MEAN_DELTA = 2'd0;
  localparam logic [1:0] MEAN_SPAN = 2'd1;
  localparam logic [1:0] MEAN_OFFSET = 2'd2;

  // program
  // the logic bench reads the step to see an update finish
  step_t               step /* verilator public_flat_rd */;
  step_t               step_next;
  lane_t               lane, lane_next, lane_step;
  // Icarus takes no constant select behind a variable one, so the lane's eye edges are read whole.
  logic [1:0][9:0]     step_left, step_right;
  assign step_left  = eye_left[lane_step];
  assign step_right = eye_right[lane_step];
  logic                second_cycle, second_cycle_next;
  logic                update_pending, update_pending_next;
  logic [3:0]          divide_count, divide_count_next;
  logic [20:0]         divide_remainder, divide_remainder_next;
  logic [20:0]         divide_divisor, divide_divisor_next;
  logic [7:0]          divide_quotient, divide_quotient_next;
  logic [13:0]         share_magnitude;
  small_t              share_position, share_position_next;
  logic                share_moves, share_moves_next;

  // sums of the pass
  logic [2:0]          usable, usable_next;
  logic                all_done, all_done_next;
  logic                any_missing, any_missing_next;
  logic                any_trained, any_trained_next;
  logic                any_left, any_left_next;
  logic                any_right, any_right_next;
  small_t              sum_votes, sum_votes_next;
  logic [12:0]         vote_total, vote_total_next;
  logic [2:0]          vote_count, vote_count_next;
  small_t              share_net, share_net_next;
  logic [12:0]         share_total, share_total_next;
  logic                tracking, tracking_next;
  logic signed [4:0]   moves, moves_next;
  // a lane's deskew move and its direction, then its phase trim move and direction
  logic [3:0]          lane_moves, lane_moves_next;
  small_t              hold_sum, hold_sum_next;
  small_t              widest, widest_next;
  logic [LANES-1:0]    short_lanes, short_lanes_next;
  lane_t               reference, reference_next;
  small_t              reference_first, reference_first_next;
  small_t              reference_span, reference_span_next;
  small_t              sum_delta, sum_delta_next;
  small_t              sum_span, sum_span_next;
  small_t              offset_sum, offset_sum_next;
  logic [2:0]          eye_count, eye_count_next;
  logic [1:0]          mean_select, mean_select_next;
  small_t              mean_delta, mean_delta_next;
  small_t              mean_span, mean_span_next;
  small_t              work_a, work_a_next;
  small_t              work_b, work_b_next;
  small_t              work_span, work_span_next;
  small_t              guard, guard_next;
  small_t              guard_high, guard_high_next;
  logic                guard_below, guard_below_next;
  logic                guard_above, guard_above_next;
  logic signed [11:0]  operand, operand_next;
  logic [4:0]          operand_ratio;
  // a lane's scaled deskew or phase trim, written on the word clock after its product
  logic                apply_deskew, apply_trims, apply_work;
  lane_t               apply_lane;
  logic signed [16:0]  apply_product;
  logic [5:0]          apply_base;

  // the burst results of the lane the next word clock is at, read a word clock ahead
  logic                read_participated, read_synced, read_stuck, read_spare, read_trim_done;
  logic                read_short_window, read_mismatched;
  logic [1:0]          read_clean;
  logic signed [9:0]   read_votes;
  // each lane's net votes from the pass, for the deskew moves that follow it
  logic signed [LANES-1:0][9:0] pass_votes;
  logic [9:0]          read_total;
  // the lane state of the lane the next word clock is at
  logic [8:0]          read_first, read_first_next;
  logic [8:0]          read_second, read_second_next;
  logic signed [9:0]   read_span;
  logic signed [9:0]   read_offset;
  logic signed [9:0]   read_best_span;
  logic [5:0]          read_deskew, read_deskew_work;
  logic [3:0][4:0]     read_trims;
  small_t              read_deskew_position, read_phase_position;
  logic signed [10:0]  read_even, read_odd;

  // shared state
  train_phase_t        phase_next;
  logic [8:0]          e1, e1_next;
  logic [8:0]          e2, e2_next;
  logic [8:0]          sweep_code, sweep_code_next;
  logic                sweep_down, sweep_down_next;
  logic                retried, retried_next;
  logic [LANE_BITS:0]  fine_lane, fine_lane_next;
  logic                fine_side, fine_side_next;
  logic [8:0]          search_low, search_low_next;
  logic [8:0]          search_high, search_high_next;
  logic [9:0]          sweep_data, sweep_data_next;
  logic                sweep_shifted, sweep_shifted_next;
  logic [9:0]          eye_low, eye_low_next;
  logic [9:0]          eye_high, eye_high_next;
  logic [9:0]          eye_position, eye_position_next;
  logic [9:0]          eye_centre, eye_centre_next;
  logic [7:0]          eye_k, eye_k_next;
  logic [7:0]          eye_step, eye_step_next;
  logic                eye_on_left, eye_on_left_next;
  logic [7:0]          lock_count, lock_count_next;
  logic                parity, parity_next;
  logic signed [9:0]   acc_common, acc_common_next;
  logic signed [15:0]  rate, rate_next;
  logic [TRACK_RATE_FRACTION-1:0] rate_fraction, rate_fraction_next;
  logic signed [10:0]  acc_difference, acc_difference_next;
  logic signed [11:0]  offset_mean_next;
  logic [8:0]          phase_bursts, phase_bursts_next;
  logic                trim_start_next;
  logic                start_pending;
  logic                start_now;
  logic                searches_restarted;

  // lane state
  logic [LANES-1:0]        failed_next, trained_next;
  logic [LANES-1:0][7:0]   flags_next;
  logic [LANES-1:0]        first_found, first_found_next;
  logic [LANES-1:0]        second_found, second_found_next;
  logic [LANES-1:0][8:0]   lane_first_next, lane_second_next;
  logic [LANES-1:0][8:0]   best_first, best_first_next;
  logic [LANES-1:0][8:0]   best_second, best_second_next;
  logic [LANES-1:0][5:0]   deskew, deskew_next;
  logic [LANES-1:0][5:0]   deskew_work, deskew_work_next;
  logic [LANES-1:0][3:0][4:0] trims, trims_next;
  logic signed [LANES-1:0][11:0] acc_deskew, acc_deskew_next;
  logic signed [LANES-1:0][9:0]  acc_phase, acc_phase_next;
  logic [LANES-1:0][2:0]   absent_bursts, absent_bursts_next;
  logic [LANES-1:0][1:0]   left_done, left_done_next;
  logic [LANES-1:0][1:0]   right_done, right_done_next;
  logic [LANES-1:0][1:0][9:0] eye_left_next, eye_right_next;

  // shadows of what the lanes and the analog see
  train_phase_t            phase_out;
  logic                    parity_out;
  logic [9:0]              coded_next;
  logic [8:0]              codee_next;

  // helpers
  // clamps by the sign and the high bits, which synthesise without a comparator
  function automatic logic [8:0] clamp_edge(input small_t value);
    if (value[13])     return 9'd0;
    if (|value[12:9])  return 9'd511;
    return value[8:0];
  endfunction

  function automatic logic [5:0] clamp_deskew(input value_t value);
    if (value[19])     return 6'd0;
    if (|value[18:6])  return 6'd63;
    return value[5:0];
  endfunction

  function automatic logic [4:0] clamp_trim(input value_t value);
    if (value[19])     return 5'd0;
    if (|value[18:5])  return 5'd31;
    return value[4:0];
  endfunction

  function automatic small_t votes_of(input logic [7:0] late, input logic [7:0] early);
    return small_t'({1'b0, late}) - small_t'({1'b0, early});
  endfunction

  // Value times a five-bit ratio, as shifts and adds. Every operand here is a difference of two codes
  // or offsets within ±2,047, so twelve bits carry it.
  function automatic value_t scaled(input logic signed [11:0] value, input logic [4:0] ratio);
    logic signed [16:0] product;
    product = '0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (ratio[bit_index]) product = product + (17'(value) <<< bit_index);
    return value_t'(product);
  endfunction

  // count times value for a count of at most four, by shifts and one add
  function automatic small_t times_count(input small_t value, input logic [2:0] count);
    case (count)
      3'd1:    return value;
      3'd2:    return value <<< 1;
      3'd3:    return (value <<< 1) + value;
      3'd4:    return value <<< 2;
      default: return '0;
    endcase
  endfunction

  // 15 ps end guard as 31/256 of one UI in edge codes (125 ps x 31/256 = 15.1 ps), on 16 bits
  function automatic small_t guard_of(input small_t span);
    logic [20:0] product;
    product = (21'(16'(span)) << 5) - 21'(16'(span));
    return small_t'(product >> 8);
  endfunction

  function automatic logic short_span(input small_t span, input small_t widest_span);
    return ((span <<< 2) < (widest_span <<< 1) + widest_span) || ((span <<< 1) < small_t'(UI_CODES_TYPICAL));
  endfunction

  function automatic small_t code_span(input logic [8:0] first, input logic [8:0] second);
    return small_t'({1'b0, second}) - small_t'({1'b0, first});
  endfunction

  // floor(value / 3) of a magnitude, by the digit recurrence
  function automatic logic [12:0] third_of(input logic [12:0] value);
    logic [1:0] remainder;
    logic [2:0] partial;
    remainder = 2'd0;
    for (int bit_index = 12; bit_index >= 0; bit_index--) begin
      partial = {remainder, value[bit_index]};
      third_of[bit_index] = (partial >= 3'd3);
      remainder = (partial >= 3'd3) ? 2'(partial - 3'd3) : partial[1:0];
    end
  endfunction

  // The mean of three lanes is sum x 21846 / 65536 rounded down, which is the third of the sum and,
  // for a negative sum, the third of its magnitude plus one, negated: the complement of that third.
  function automatic small_t mean_of(input small_t sum, input logic [2:0] count);
    logic [12:0] third;
    third = third_of(13'(sum[13] ? -sum : sum));
    case (count)
      3'd1:    return sum;
      3'd2:    return sum >>> 1;
      3'd3:    return sum[13] ? ~small_t'({1'b0, third}) : small_t'({1'b0, third});
      3'd4:    return sum >>> 2;
      default: return '0;
    endcase
  endfunction

  // offset of an eye centre from the lock point, in half steps
  function automatic small_t eye_offset(input logic [9:0] left, input logic [9:0] right, input logic [9:0] centre);
    return (small_t'({1'b0, left}) + small_t'({1'b0, right}) - (small_t'({1'b0, centre}) <<< 1)) >>> 1;
  endfunction

  // lane codes taken modulo the reference lane's span
  // A lane's offset from the reference lane taken modulo the reference span. The offset is within
  // one code range, so at most one of the two moves applies.
  function automatic small_t wrapped_delta(input small_t offset, input small_t span);
    if ((offset <<< 1) > span)  return offset - span;
    if ((offset <<< 1) < -span) return offset + span;
    return offset;
  endfunction

  // the first lane at or above a position that has not failed, or LANES
  function automatic logic [LANE_BITS:0] first_usable(input logic [LANES-1:0] lanes_failed, input int from);
    first_usable = (LANE_BITS + 1)'(LANES);
    for (int index = LANES - 1; index >= 0; index--)
      if (index >= from && !lanes_failed[index]) first_usable = (LANE_BITS + 1)'(index);
  endfunction

  // A start waits for a closed gate, because it reloads every code.
  assign start_now = (start || start_pending) && gate_closed;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)         start_pending <= 1'b0;
    else if (start_now) start_pending <= 1'b0;
    else if (start)     start_pending <= 1'b1;
  end

  // trim_done holds the last training's value until the searches restart on trim_start
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)          searches_restarted <= 1'b0;
    else if (start_now)  searches_restarted <= 1'b0;
    else if (trim_start) searches_restarted <= 1'b1;
  end

  assign results_hold = update || update_pending || (step != STEP_IDLE && step != STEP_COMMIT);

  always_comb begin
    lane_t       index;
    logic        lane_failed;
    logic [7:0]  lane_flags;
    logic        clean;
    logic        training_phase;
    small_t      lane_votes;
    logic [12:0] lane_total;
    small_t      lane_span;
    small_t      lane_delta;
    small_t      guard_value;
    logic [3:0]  full_codes;
    logic [20:0] divide_operand;
    logic [21:0] divide_sum;
    logic        deskew_down;
    logic        trim_down;
    logic [5:0]  deskew_stepped;
    logic [5:0]  deskew_work_stepped;
    logic [4:0]  trim_even_stepped;
    logic [4:0]  trim_odd_stepped;
    small_t      deskew_position;
    small_t      phase_position;
    logic [LANE_BITS:0] pick;
    logic [8:0]  pick_first;
    logic [8:0]  pick_second;
    logic [8:0]  pick_window;
    logic                w_failed;
    logic [7:0]          w_flags;
    logic [2:0]          w_absent_bursts;
    logic                w_second_found;
    logic                w_first_found;
    logic [8:0]          w_lane_first;
    logic [8:0]          w_lane_second;
    logic [1:0]          w_left_done;
    logic [1:0]          w_right_done;
    logic [1:0][9:0]     w_eye_left;
    logic [1:0][9:0]     w_eye_right;
    logic                w_short_lanes;
    logic [5:0]          w_deskew;
    logic [5:0]          w_deskew_work;
    logic signed [11:0]  w_acc_deskew;
    logic signed [9:0]   w_acc_phase;
    logic [3:0][4:0]     w_trims;
    logic                lane_write;
    small_t      position;
    small_t      threshold;
    small_t      limit;
    small_t      step_size;
    small_t      even;
    small_t      odd;
    small_t      common;
    value_t      share;
    value_t      rate_value;
    value_t      rate_shift;
    value_t      rate_position;
    small_t      adjust;
    logic [1:0]  done_left;
    logic [1:0]  done_right;
    logic [1:0][9:0] edges_left;
    logic [1:0][9:0] edges_right;
    logic [3:0][4:0] lane_trims;
    small_t      mean_input;
    small_t      mean_value;
    small_t      first_move;
    small_t      second_move;
    small_t      first_sum;
    small_t      second_sum;

    // hold by default
    step_next             = step;
    lane_next             = lane;
    lane_step             = lane;
    second_cycle_next     = second_cycle;
    update_pending_next   = update_pending || (update && step != STEP_IDLE);
    divide_count_next     = divide_count;
    divide_remainder_next = divide_remainder;
    divide_divisor_next   = divide_divisor;
    divide_quotient_next  = divide_quotient;
    share_position_next   = share_position;
    share_moves_next      = share_moves;
    usable_next           = usable;
    all_done_next         = all_done;
    any_missing_next      = any_missing;
    any_trained_next      = any_trained;
    any_left_next         = any_left;
    any_right_next        = any_right;
    sum_votes_next        = sum_votes;
    vote_total_next       = vote_total;
    vote_count_next       = vote_count;
    share_net_next        = share_net;
    share_total_next      = share_total;
    tracking_next         = tracking;
    moves_next            = moves;
    lane_moves_next       = lane_moves;
    hold_sum_next         = hold_sum;
    widest_next           = widest;
    short_lanes_next      = short_lanes;
    reference_next        = reference;
    reference_first_next  = reference_first;
    reference_span_next   = reference_span;
    sum_delta_next        = sum_delta;
    sum_span_next         = sum_span;
    offset_sum_next       = offset_sum;
    eye_count_next        = eye_count;
    mean_select_next      = mean_select;
    mean_delta_next       = mean_delta;
    mean_span_next        = mean_span;
    work_a_next           = work_a;
    work_b_next           = work_b;
    work_span_next        = work_span;
    guard_next            = guard;
    guard_high_next       = guard_high;
    guard_below_next      = guard_below;
    guard_above_next      = guard_above;
    operand_next          = operand;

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
    phase_bursts_next   = phase_bursts;
    trim_start_next     = 1'b0;

    failed_next         = failed;
    trained_next        = trained;
    flags_next          = flags;
    first_found_next    = first_found;
    second_found_next   = second_found;
    lane_first_next     = lane_first;
    lane_second_next    = lane_second;
    best_first_next     = best_first;
    best_second_next    = best_second;
    deskew_next         = deskew;
    deskew_work_next    = deskew_work;
    trims_next          = trims;
    acc_deskew_next     = acc_deskew;
    acc_phase_next      = acc_phase;
    absent_bursts_next  = absent_bursts;
    left_done_next      = left_done;
    right_done_next     = right_done;
    eye_left_next       = eye_left;
    eye_right_next      = eye_right;

    index          = lane;
    training_phase = (phase != TRAIN_IDLE) && (phase != TRAIN_TRACK);
    threshold      = small_t'({1'b0, vote_threshold});
    step_size      = (sweep_step == 8'd0) ? small_t'(1) : small_t'({1'b0, sweep_step});
    rate_shift     = (value_t'(track_gain[7:4]) > value_t'(TRACK_RATE_FRACTION)) ? value_t'(TRACK_RATE_FRACTION)
                   : value_t'(track_gain[7:4]);
    lane_failed    = 1'b0;
    lane_flags     = '0;
    clean          = 1'b0;
    lane_votes     = '0;
    lane_total     = '0;
    lane_span      = '0;
    lane_delta     = '0;
    guard_value    = '0;
    full_codes     = '0;
    divide_operand = '0;
    divide_sum     = '0;
    deskew_down    = 1'b0;
    trim_down      = 1'b0;
    deskew_stepped = '0;
    deskew_work_stepped = '0;
    trim_even_stepped   = '0;
    trim_odd_stepped    = '0;
    deskew_position     = '0;
    phase_position      = '0;
    pick                = '0;
    pick_first          = '0;
    pick_second         = '0;
    pick_window         = '0;
    position       = '0;
    limit          = '0;
    even           = '0;
    odd            = '0;
    common         = '0;
    share          = '0;
    rate_value     = '0;
    rate_position  = '0;
    adjust         = '0;
    done_left      = '0;
    done_right     = '0;
    edges_left     = '0;
    edges_right    = '0;
    lane_trims     = '0;
    mean_input     = '0;
    mean_value     = '0;

    // time-out on the clock-lane bursts of one training phase, the same count for every lane
    if (clock_burst && training_phase) begin
      if (phase_bursts >= 9'(BURST_TIMEOUT_BURSTS - 1)) begin
        for (int each = 0; each < LANES; each++) begin
          if (!failed[each] && !trained[each]) begin
            failed_next[each] = 1'b1;
            flags_next[each]  = flags_next[each] | (8'd1 << FLAG_BURST_TIMEOUT);
          end
        end
      end
      if (phase_bursts != 9'h1FF) phase_bursts_next = phase_bursts + 9'd1;
    end

    // saturated sampler trims fail their lane at once
    if (phase == TRAIN_CAL) begin
      for (int each = 0; each < LANES; each++) begin
        if (trim_saturated[each] && !failed[each]) begin
          failed_next[each] = 1'b1;
          flags_next[each]  = flags_next[each] | (8'd1 << FLAG_TRIM_SATURATE);
        end
      end
    end

    // operands that the steps share, for the lane that a pass is at
    lane_votes  = small_t'(read_votes);
    lane_total  = 13'(read_total);
    lane_span   = small_t'(read_span);
    lane_delta  = wrapped_delta(small_t'(read_offset), reference_span);
    edges_left  = eye_left[index];
    edges_right = eye_right[index];
    even        = small_t'(read_even);
    odd         = small_t'(read_odd);
    common      = (even + odd) >>> 1;
    guard_value = guard_of((step == STEP_FINE_GUARD) ? mean_span : work_b - work_a);
    // divider: a shift-and-add step, or the remainder less the divisor with the carry as its sign
    full_codes = (track_gain[3:0] == 4'd0) ? 4'd1 : track_gain[3:0];
    if (step == STEP_DIVIDE_SCALE)
      divide_operand = full_codes[divide_count[1:0]]
                     ? 21'(share_magnitude) << (divide_count[1:0] + 3'd4) : '0;
    else
      divide_operand = ~divide_divisor;
    divide_sum = {1'b0, divide_remainder} + {1'b0, divide_operand} + {21'd0, step != STEP_DIVIDE_SCALE};

    // one step of a lane's deskews and edge phase trims, up or down
    deskew_position = read_deskew_position;
    phase_position  = read_phase_position;
    if (step == STEP_TRACK_HOLD)  deskew_down = hold_sum > 0;
    else if (second_cycle)        deskew_down = lane_moves[0];
    else                          deskew_down = deskew_position > 0;
    trim_down = second_cycle ? lane_moves[2] : (phase_position > 0);
    deskew_stepped      = deskew_down ? ((read_deskew == 6'd0) ? 6'd0 : read_deskew - 6'd1)
                                      : ((read_deskew == 6'd63) ? 6'd63 : read_deskew + 6'd1);
    deskew_work_stepped = deskew_down ? ((read_deskew_work == 6'd0) ? 6'd0 : read_deskew_work - 6'd1)
                                      : ((read_deskew_work == 6'd63) ? 6'd63 : read_deskew_work + 6'd1);
    // Icarus takes no constant select behind a variable one, so the lane's trims are read whole first.
    lane_trims          = read_trims;
    trim_even_stepped   = trim_down ? ((lane_trims[2] == 5'd0) ? 5'd0 : lane_trims[2] - 5'd1)
                                    : ((lane_trims[2] == 5'd31) ? 5'd31 : lane_trims[2] + 5'd1);
    trim_odd_stepped    = trim_down ? ((lane_trims[3] == 5'd31) ? 5'd31 : lane_trims[3] + 5'd1)
                                    : ((lane_trims[3] == 5'd0) ? 5'd0 : lane_trims[3] - 5'd1);

    // the lane that FINE's next window, its start or the reference comes from, and its codes
    if (step == STEP_FINE) pick = fine_side ? first_usable(failed, int'(fine_lane) + 1) : fine_lane;
    else                   pick = first_usable(failed, 0);
    pick_first  = lane_first[pick[LANE_BITS-1:0]];
    pick_second = lane_second[pick[LANE_BITS-1:0]];
    // the coarse E1 window starts one step below E1, the E2 window one step below the coarse E2
    pick_window = clamp_edge(small_t'({1'b0, (step == STEP_FINE && !fine_side) ? pick_second : pick_first}) - step_size);

    // E1 and E2 after the end guard, for the lock and for tracking
    if (step == STEP_FINE_CODES) begin
      first_move  = guard_above ? -mean_span : '0;
      second_move = guard_above ? small_t'(0) : mean_span;
    end else begin
      if (guard_below)      first_move = work_span;
      else if (guard_above) first_move = -work_span;
      else                  first_move = '0;
      second_move = first_move;
    end
    first_sum  = work_a + first_move;
    second_sum = ((step == STEP_FINE_CODES) ? work_a : work_b) + second_move;

    case (mean_select)
      MEAN_DELTA: mean_input = sum_delta;
      MEAN_SPAN:  mean_input = sum_span;
      default:    mean_input = offset_sum;
    endcase

    // the lane that a step writes, as it stands after this word's time-out and trim checks
    lane_write = 1'b0;
    w_failed = failed_next[index];
    w_flags = flags_next[index];
    w_absent_bursts = absent_bursts[index];
    w_second_found = second_found[index];
    w_first_found = first_found[index];
    w_lane_first = read_first;
    w_lane_second = read_second;
    w_left_done = left_done[index];
    w_right_done = right_done[index];
    w_eye_left = eye_left[index];
    w_eye_right = eye_right[index];
    w_short_lanes = short_lanes[index];
    w_deskew = read_deskew;
    w_deskew_work = read_deskew_work;
    w_acc_deskew = acc_deskew[index];
    w_acc_phase = acc_phase[index];
    w_trims = read_trims;

    case (step)

      STEP_IDLE: begin
        if (update || update_pending) begin
          step_next           = STEP_PASS;
          update_pending_next = 1'b0;
          usable_next         = '0;
          all_done_next       = 1'b1;
          any_missing_next    = 1'b0;
          any_trained_next    = 1'b0;
          any_left_next       = 1'b0;
          any_right_next      = 1'b0;
          sum_votes_next      = '0;
          vote_total_next     = '0;
          vote_count_next     = '0;
          share_net_next      = '0;
          share_total_next    = '0;
        end else if (!(|(~failed)) && training_phase) begin
          phase_next = TRAIN_TRACK;
        end
      end

      // every lane's burst results, one lane a word clock
      STEP_PASS: begin
        lane_write = 1'b1;
        lane_failed = w_failed;
        lane_flags  = w_flags;

        // the vote share counts the lanes as they were when the burst ended
        if (!lane_failed && read_synced && (phase == TRAIN_LOCK || trained[index])) begin
          share_net_next   = share_net + lane_votes;
          share_total_next = share_total + lane_total;
        end

        // A lane that sits out training bursts that other lanes run fails, so that the others need
        // not wait for the burst time-out.
        if (training_phase && |participated && !lane_failed) begin
          if (read_participated) begin
            w_absent_bursts = 3'd0;
          end else if (int'(absent_bursts[index]) >= ABSENT_BURSTS_LIMIT - 1) begin
            lane_failed = 1'b1;
            lane_flags  = lane_flags | (8'd1 << FLAG_BURST_TIMEOUT);
          end else begin
            w_absent_bursts = absent_bursts[index] + 3'd1;
          end
        end

        // A lane held in SYNC through a sweep burst without a change in its data bits has stuck HS
        // data, and fails at once so that its missing agreement cannot stretch the sweep.
        if ((phase == TRAIN_EDGE || phase == TRAIN_FINE) && !lane_failed && read_participated && read_stuck) begin
          lane_failed = 1'b1;
          lane_flags  = lane_flags | (8'd1 << FLAG_NO_PAIR);
        end

        // A lane that missed its leader in the eye sweep would count the missing sync as an eye edge,
        // and one whose leader has no word to spare would miss it in some later burst. Such a lane
        // fails in the lock or the eye sweep, and so does a lane without a strict sync in the lock.
        if ((phase == TRAIN_LOCK || phase == TRAIN_EYE) && !lane_failed && read_participated
            && (!read_spare || (phase == TRAIN_LOCK && !read_synced))) begin
          lane_failed = 1'b1;
          lane_flags  = lane_flags | (8'd1 << FLAG_SYNC_TIMEOUT);
        end

        w_failed = lane_failed;
        w_flags  = lane_flags;
        if (!lane_failed) usable_next = usable + 3'd1;

        case (phase)
          TRAIN_CAL: begin
            if (!lane_failed && (!read_trim_done || !searches_restarted)) all_done_next = 1'b0;
          end

          // coarse edge sweep, the coarse codes kept in lane_first and lane_second until it ends
          TRAIN_EDGE: begin
            if (!lane_failed) begin
              if (read_short_window) begin
                any_missing_next = 1'b1;
              end else if (read_mismatched) begin
                if (!sweep_down && !second_found[index]) begin
                  w_second_found = 1'b1;
                  w_lane_second  = sweep_code;
                end
                if (sweep_down && !first_found[index]) begin
                  w_first_found = 1'b1;
                  w_lane_first  = sweep_code;
                end
              end
              if (!(sweep_down ? (w_first_found || !second_found[index]) : w_second_found))
                all_done_next = 1'b0;
            end
          end

          // binary search of one lane's window at a time
          TRAIN_FINE: begin
            if (fine_lane == (LANE_BITS + 1)'(index)) begin
              if (read_short_window && !retried) begin
                retried_next = 1'b1;
              end else begin
                retried_next = 1'b0;
                clean = !read_short_window && !read_mismatched;
                if (fine_side ? !clean : clean) search_high_next = sweep_code;
                else                             search_low_next  = sweep_code;
              end
            end
          end

          TRAIN_LOCK, TRAIN_TRACK: begin
            if (!lane_failed && read_synced && (phase == TRAIN_LOCK || trained[index])) begin
              sum_votes_next  = sum_votes + lane_votes;
              vote_total_next = vote_total + lane_total;
              vote_count_next = vote_count + 3'd1;
            end
            if (trained[index] && !lane_failed) any_trained_next = 1'b1;
          end

          // data tap sweep over the payload from the centre outward, even and odd bits apart
          TRAIN_EYE: begin
            done_left   = left_done[index];
            done_right  = right_done[index];
            if (!lane_failed && read_participated) begin
              edges_left  = eye_left[index];
              edges_right = eye_right[index];
              for (int side = 0; side < 2; side++) begin
                clean = read_clean[side];
                if (eye_on_left && !done_left[side]) begin
                  if (clean) edges_left[side] = eye_position;
                  else       done_left[side]  = 1'b1;
                end
                if (!eye_on_left && !done_right[side]) begin
                  if (clean) edges_right[side] = eye_position;
                  else       done_right[side]  = 1'b1;
                end
              end
              w_left_done  = done_left;
              w_right_done = done_right;
              w_eye_left   = edges_left;
              w_eye_right  = edges_right;
            end
            // a side stays active while a usable lane is still clean there and the next position is on the line
            if (!lane_failed && done_left != 2'b11
                && {1'b0, eye_on_left ? eye_position : eye_low} >= {3'b0, eye_step})
              any_left_next = 1'b1;
            if (!lane_failed && done_right != 2'b11
                && {1'b0, !eye_on_left ? eye_position : eye_high} + {3'b0, eye_step} <= 11'd1023)
              any_right_next = 1'b1;
          end

          default: ;
        endcase

        if (int'(index) == LANES - 1) begin
          case (phase)
            TRAIN_CAL:               step_next = STEP_CAL;
            TRAIN_EDGE:              step_next = STEP_EDGE;
            TRAIN_FINE: begin
              step_next = STEP_FINE;
            end
            TRAIN_LOCK, TRAIN_TRACK: begin
              divide_remainder_next = '0;
              divide_divisor_next   = 21'(share_total_next) << 7;
              divide_quotient_next  = '0;
              divide_count_next     = 4'd0;
              step_next             = STEP_DIVIDE_SCALE;
            end
            TRAIN_EYE:               step_next = STEP_EYE;
            default:                 step_next = STEP_COMMIT;
          endcase
        end
      end

      // sampler trims, the lanes held in SYNC with cal
      STEP_CAL: begin
        if (all_done) begin
          phase_next      = TRAIN_EDGE;
          sweep_code_next = sweep_data[9:1];
          sweep_down_next = 1'b0;
          retried_next    = 1'b0;
        end
        step_next = STEP_COMMIT;
      end

      // coarse edge sweep, up from the data code for E2 and then down for E1
      STEP_EDGE: begin
        step_next = STEP_COMMIT;
        if (any_missing && !retried) begin
          retried_next = 1'b1;
        end else begin
          retried_next = 1'b0;
          if (!sweep_down) begin
            if (all_done || small_t'({1'b0, sweep_code}) + step_size > small_t'(CODE_E_MAX)) begin
              sweep_down_next = 1'b1;
              sweep_code_next = clamp_edge(small_t'({1'b0, sweep_data[9:1]}) - step_size);
            end else begin
              sweep_code_next = clamp_edge(small_t'({1'b0, sweep_code}) + step_size);
            end
          end else if (all_done || small_t'({1'b0, sweep_code}) < step_size) begin
            step_next = STEP_EDGE_END;
          end else begin
            sweep_code_next = clamp_edge(small_t'({1'b0, sweep_code}) - step_size);
          end
        end
      end

      // E1 is the first code inside and E2 the first code past the bit. A lane without a pair gets an
      // empty window, so it counts as short and the retry or its first pass's pair decides.
      STEP_EDGE_END: begin
        lane_write = 1'b1;
        if (first_found[index] && second_found[index]) begin
          w_lane_first = clamp_edge(small_t'({1'b0, read_first}) + step_size);
        end else begin
          w_lane_first  = clamp_edge(step_size);
          w_lane_second = 9'd0;
        end
        if (int'(index) == LANES - 1) begin
          step_next = STEP_FINE_START;
        end
      end

      // the first usable lane's coarse E1 window, one step below its E1
      STEP_FINE_START: begin
        phase_next     = TRAIN_FINE;
        fine_side_next = 1'b0;
        retried_next   = 1'b0;
        fine_lane_next = pick;
        if (int'(pick) < LANES) begin
          search_low_next  = pick_window;
          search_high_next = pick_first;
        end
        step_next       = STEP_COMMIT;
      end

      // the searched lane's window, then the next side or lane
      STEP_FINE: begin
        lane_write = 1'b1;
        all_done_next = (int'(fine_lane) >= LANES);
        if (int'(fine_lane) < LANES && code_span(search_low, search_high) <= 1) begin
          if (!fine_side) begin
            w_lane_first   = search_high;
            fine_side_next = 1'b1;
          end else begin
            w_lane_second  = search_high;
            fine_side_next = 1'b0;
          end
          fine_lane_next = pick;
          all_done_next  = (int'(pick) >= LANES);
          if (int'(pick) < LANES) begin
            search_low_next  = pick_window;
            search_high_next = fine_side_next ? pick_second : pick_first;
          end
        end
        if (!all_done_next) begin
          step_next       = STEP_COMMIT;
        end else begin
          widest_next = '0;
          step_next   = STEP_FINE_BEST;
        end
      end

      // A lane whose data sample sat on one of its own crossings sees a short, noisy bit. The sweep
      // then runs once more with the data tap moved by about half a UI, and each lane keeps the longer
      // of its two bits, since the crossing codes do not depend on the data tap.
      STEP_FINE_BEST: begin
        lane_write = 1'b1;
        w_short_lanes = 1'b0;
        position = lane_span;
        if (sweep_shifted && small_t'(read_best_span) > lane_span) begin
          w_lane_first  = best_first[index];
          w_lane_second = best_second[index];
          position      = small_t'(read_best_span);
        end
        if (!failed[index] && position > widest) widest_next = position;
        if (int'(index) == LANES - 1) begin
          step_next = STEP_FINE_SHORT;
        end
      end

      // a lane is short under 3/4 of the widest lane's span or under half a typical UI
      STEP_FINE_SHORT: begin
        lane_write = 1'b1;
        if (!failed[index] && short_span(lane_span, widest))
          w_short_lanes = 1'b1;
        if (int'(index) == LANES - 1) begin
          step_next = STEP_FINE_DECIDE;
        end
      end

      // The retry moves the data tap by a fixed half UI, since every lane may be short.
      STEP_FINE_DECIDE: begin
        if (|short_lanes && !sweep_shifted) begin
          sweep_shifted_next = 1'b1;
          best_first_next    = lane_first;
          best_second_next   = lane_second;
          sweep_data_next    = 10'(int'(CODE_D_RESET) + UI_CODES_TYPICAL);
          phase_next         = TRAIN_EDGE;
          sweep_code_next    = 9'((int'(CODE_D_RESET) + UI_CODES_TYPICAL) >> 1);
          sweep_down_next    = 1'b0;
          retried_next       = 1'b0;
          first_found_next   = '0;
          second_found_next  = '0;
          step_next          = STEP_COMMIT;
        end else begin
          for (int each = 0; each < LANES; each++) begin
            if (short_lanes[each] && !failed[each]) begin
              failed_next[each] = 1'b1;
              flags_next[each]  = flags_next[each] | (8'd1 << FLAG_NO_PAIR);
            end
          end
          step_next = STEP_FINE_REFERENCE;
        end
      end

      // shared E1 and E2 from the lanes' codes taken modulo one UI, the first usable lane the reference
      STEP_FINE_REFERENCE: begin
        usable_next = '0;
        for (int each = 0; each < LANES; each++)
          if (!failed[each]) usable_next = usable_next + 3'd1;
        reference_next       = pick[LANE_BITS-1:0];
        reference_first_next = small_t'({1'b0, pick_first});
        reference_span_next  = code_span(pick_first, pick_second);
        sum_delta_next = '0;
        sum_span_next  = '0;
        if (usable_next == 3'd0) begin
          step_next = STEP_FINE_CODES;
        end else begin
          step_next = STEP_FINE_DELTA;
        end
      end

      STEP_FINE_DELTA: begin
        if (!failed[index]) begin
          sum_delta_next = sum_delta + lane_delta;
          sum_span_next  = sum_span + lane_span;
        end
        if (int'(index) == LANES - 1) begin
          mean_select_next = MEAN_DELTA;
          step_next        = STEP_MEAN;
        end
      end

      // each lane's deskew from its code's distance to the mean, two word clocks a lane and the codes
      // on the next
      STEP_FINE_DESKEW: begin
        lane_write = 1'b1;
        if (!second_cycle) begin
          operand_next      = 12'(lane_delta - mean_delta);
          second_cycle_next = 1'b1;
        end else begin
          second_cycle_next = 1'b0;
          if (int'(index) == LANES - 1) begin
            step_next = STEP_FINE_GUARD;
          end
        end
      end

      STEP_FINE_GUARD: begin
        guard_next      = guard_value;
        guard_high_next = small_t'(CODE_E_MAX) - guard_value;
        work_a_next = reference_first + mean_delta;
        step_next   = STEP_FINE_FIRST;
      end

      STEP_FINE_FIRST: begin
        if (work_a < guard) work_a_next = work_a + mean_span;
        step_next = STEP_GUARD_TEST;
      end

      // end guard, then the lock
      STEP_FINE_CODES: begin
        if (usable != 3'd0) begin
          e1_next = clamp_edge(first_sum);
          e2_next = clamp_edge(second_sum);
        end
        phase_next          = TRAIN_LOCK;
        lock_count_next     = 8'd0;
        parity_next         = 1'b0;
        acc_common_next     = '0;
        rate_next           = '0;
        rate_fraction_next  = '0;
        acc_difference_next = '0;
        step_next           = STEP_COMMIT;
      end

      // means over up to four lanes
      STEP_MEAN: begin
        mean_value = mean_of(mean_input, (mean_select == MEAN_OFFSET) ? eye_count : usable);
        case (mean_select)
          MEAN_DELTA: begin
            mean_delta_next  = mean_value;
            mean_select_next = MEAN_SPAN;
            step_next        = STEP_MEAN;
          end
          MEAN_SPAN: begin
            mean_span_next = mean_value;
            step_next      = STEP_FINE_DESKEW;
          end
          default: begin
            mean_delta_next  = mean_value;
            offset_mean_next = 12'(mean_value);
            step_next        = STEP_EYE_DESKEW;
          end
        endcase
      end

      // The net share of the votes, full codes x net / total in 1/16 codes, by four shift-and-add
      // steps and eight steps of restoring division on one adder, set up by the last word of the pass.
      STEP_DIVIDE_SCALE: begin
        divide_remainder_next = divide_sum[20:0];
        divide_count_next     = divide_count + 4'd1;
        if (divide_count == 4'd3) begin
          divide_count_next = 4'd8;
          step_next         = STEP_DIVIDE;
        end
      end

      STEP_DIVIDE: begin
        if (divide_sum[21]) begin
          divide_remainder_next = divide_sum[20:0];
          divide_quotient_next  = {divide_quotient[6:0], 1'b1};
        end else begin
          divide_quotient_next  = {divide_quotient[6:0], 1'b0};
        end
        divide_divisor_next = divide_divisor >> 1;
        divide_count_next   = divide_count - 4'd1;
        if (divide_count == 4'd1) step_next = STEP_TRACK_SHARE;
      end

      // Tracking, during the lock before the eye sweep and for ever after training. The learned rate
      // moves the pair in every tracking burst, also in one without votes.
      STEP_TRACK_SHARE: begin
        tracking_next = (vote_count != 3'd0 || (phase == TRAIN_TRACK && any_trained))
                     && (tracking_en || phase == TRAIN_LOCK);
        moves_next    = '0;
        hold_sum_next = '0;
        share_moves_next = 1'b0;
        if (tracking_next) begin
          // Proportional move of the full codes times the net share of the votes, in 1/16 codes, so
          // the gain is the same whether the sync byte or the payload votes. Late votes move the pair
          // earlier.
          if (vote_count != 3'd0 && vote_total != 13'd0) begin
            share               = (share_net < 0) ? -value_t'(divide_quotient) : value_t'(divide_quotient);
            share_position_next = small_t'(acc_common) + small_t'(share);
            share_moves_next    = 1'b1;
          end

          // Drift rate in codes a burst with TRACK_RATE_FRACTION fraction bits, integrated only in
          // tracking and held in a burst with too few votes to tell the drift from noise.
          rate_value = (rate_shift > 0) ? value_t'(rate) : '0;
          if (phase == TRAIN_TRACK && rate_shift > 0 && vote_total >= 13'(TRACK_RATE_VOTES_MIN))
            rate_value = rate_value + ((share <<< (TRACK_RATE_FRACTION - 4)) >>> rate_shift);
          if (rate_value > RATE_LIMIT)  rate_value = RATE_LIMIT;
          if (rate_value < -RATE_LIMIT) rate_value = -RATE_LIMIT;
          rate_next = 16'(rate_value);
        end
        step_next = STEP_TRACK_LIMIT;
      end

      // the whole codes of the share and the carry, a word clock after the sum
      STEP_TRACK_LIMIT: begin
        if (share_moves) begin
          position = share_position;
          limit    = ((position < 0) ? -position : position) >>> 4;
          if (limit > small_t'({1'b0, track_steps_max})) limit = small_t'({1'b0, track_steps_max});
          if (position < 0) begin
            position   = position + (limit <<< 4);
            moves_next = -5'(limit);
          end else begin
            position   = position - (limit <<< 4);
            moves_next = 5'(limit);
          end
          // Carry at most one burst's steps, so that a run at the step limit cannot wind up a
          // backlog that overshoots when the drift turns.
          limit = small_t'({1'b0, track_steps_max}) <<< 4;
          if (position > limit)  position = limit;
          if (position < -limit) position = -limit;
          acc_common_next = 10'(position);
        end
        if (tracking) step_next = STEP_TRACK_EDGES;
        else          step_next = STEP_TRACK_LANES;
      end

      STEP_TRACK_EDGES: begin
        rate_position      = value_t'(rate_fraction) + value_t'(rate);
        rate_fraction_next = TRACK_RATE_FRACTION'(rate_position);
        adjust             = small_t'(moves) + small_t'(rate_position >>> TRACK_RATE_FRACTION);
        work_a_next        = small_t'({1'b0, e1}) - small_t'(adjust);
        work_b_next        = small_t'({1'b0, e2}) - small_t'(adjust);

        // difference, late at E1 and early at E2 mean the bit is longer than E2 - E1
        if (parity) position = small_t'(acc_difference) - sum_votes;
        else        position = small_t'(acc_difference) + sum_votes;
        if (position >= (threshold <<< 1)) begin
          work_b_next         = work_b_next + 1'b1;
          acc_difference_next = '0;
        end else if (position <= -(threshold <<< 1)) begin
          work_b_next         = work_b_next - 1'b1;
          acc_difference_next = '0;
        end else begin
          acc_difference_next = 11'(position);
        end
        step_next = STEP_TRACK_SPAN;
      end

      STEP_TRACK_SPAN: begin
        work_span_next = work_b - work_a;
        guard_next      = guard_value;
        guard_high_next = small_t'(CODE_E_MAX) - guard_value;
        step_next      = STEP_GUARD_TEST;
      end

      // The end guard's tests take a word of their own, since a test, a move and a clamp in one
      // word missed the word clock after routing.
      STEP_GUARD_TEST: begin
        guard_below_next = work_a < guard;
        guard_above_next = ((phase == TRAIN_FINE) ? work_a + mean_span : work_b) > guard_high;
        if (phase == TRAIN_FINE) step_next = STEP_FINE_CODES;
        else                     step_next = STEP_TRACK_GUARD;
      end

      // end guard, both codes move by one UI
      STEP_TRACK_GUARD: begin
        e1_next = clamp_edge(first_sum);
        e2_next = clamp_edge(second_sum);
        step_next = STEP_TRACK_LANES;
      end

      // each lane's deskew and edge phase trims
      // each lane's deskew and edge phase trims, decided in one word clock and moved in the next
      STEP_TRACK_LANES: begin
        lane_write = 1'b1;
        if (!second_cycle) begin
          lane_moves_next   = '0;
          second_cycle_next = 1'b1;
          if (tracking && !failed[index] && read_synced && (phase == TRAIN_LOCK || trained[index])) begin
            limit = times_count(threshold, vote_count);
            if (deskew_position >= limit || deskew_position <= -limit) begin
              if (read_deskew == (deskew_down ? 6'd0 : 6'd63))
                w_flags = w_flags | (8'd1 << FLAG_CODE_LIMIT);
              lane_moves_next[1:0] = {1'b1, deskew_down};
              w_acc_deskew = '0;
            end else begin
              w_acc_deskew = 12'(deskew_position);
            end

            if (phase_position >= threshold || phase_position <= -threshold) begin
              if (lane_trims[2] == (trim_down ? 5'd0 : 5'd31) || lane_trims[3] == (trim_down ? 5'd31 : 5'd0))
                w_flags = w_flags | (8'd1 << FLAG_CODE_LIMIT);
              lane_moves_next[3:2] = {1'b1, trim_down};
              w_acc_phase = '0;
            end else begin
              w_acc_phase = 10'(phase_position);
            end
          end
        end else begin
          second_cycle_next = 1'b0;
          if (lane_moves[1]) begin
            w_deskew      = deskew_stepped;
            w_deskew_work = deskew_work_stepped;
          end
          if (lane_moves[3]) begin
            w_trims[2] = trim_even_stepped;
            w_trims[3] = trim_odd_stepped;
          end
          if (!failed[index] && (phase == TRAIN_LOCK || trained[index]))
            hold_sum_next = hold_sum + small_t'({1'b0, w_deskew}) - small_t'(DESKEW_MID);
          if (int'(index) == LANES - 1) begin
            step_next = STEP_TRACK_HOLD;
          end
        end
      end

      // Hold the mean deskew of the lanes in the loop at mid code, because a common deskew move and
      // an opposite move of E1 and E2 cancel and would otherwise let every lane drift to an end.
      STEP_TRACK_HOLD: begin
        lane_write = 1'b1;
        if (vote_count != 3'd0 && !failed[index] && (phase == TRAIN_LOCK || trained[index])
            && (hold_sum >= small_t'({1'b0, usable}) || hold_sum <= -small_t'({1'b0, usable}))) begin
          w_deskew      = deskew_stepped;
          w_deskew_work = deskew_work_stepped;
        end
        if (int'(index) == LANES - 1) begin
          step_next = STEP_TRACK_END;
        end
      end

      STEP_TRACK_END: begin
        parity_next = !parity;
        if (phase == TRAIN_LOCK) begin
          lock_count_next = lock_count + 8'd1;
          if (lock_count + 8'd1 >= lock_bursts) begin
            phase_next      = TRAIN_EYE;
            parity_next     = 1'b0;
            eye_centre_next = 10'(e1) + 10'(e2);
            eye_k_next      = 8'd1;
            // steps of one UI over 2^eye_shift, so the sweep takes as many bursts at every corner
            position = code_span(e1, e2) <<< 1;
            position = (eye_shift > 8'd13) ? small_t'(0) : (position >>> eye_shift);
            if (position < 1) position = 1;
            eye_step_next     = 8'(position);
            eye_low_next      = 10'(e1) + 10'(e2);
            eye_high_next     = 10'(e1) + 10'(e2);
            eye_on_left_next  = 1'b1;
            eye_position_next = 10'(small_t'({1'b0, 10'(e1) + 10'(e2)}) - position);
            for (int each = 0; each < LANES; each++) begin
              left_done_next[each]  = 2'b00;
              right_done_next[each] = 2'b00;
              eye_left_next[each]   = {2{10'(e1) + 10'(e2)}};
              eye_right_next[each]  = {2{10'(e1) + 10'(e2)}};
            end
          end
        end
        step_next = STEP_COMMIT;
      end

      // the sweep's next position, and at its end the offsets of the even and odd eye centres
      STEP_EYE: begin
        if (eye_on_left) eye_low_next = eye_position;
        else             eye_high_next = eye_position;
        if (eye_on_left && any_right)       eye_on_left_next = 1'b0;
        else if (!eye_on_left && any_left)  eye_on_left_next = 1'b1;
        eye_k_next = (eye_k == 8'hFF) ? eye_k : eye_k + 8'd1;
        if ((!any_left && !any_right) || eye_k == 8'hFF) begin
          offset_sum_next = '0;
          eye_count_next  = '0;
          step_next       = STEP_EYE_OFFSETS;
        end else begin
          eye_position_next = eye_on_left_next ? eye_low_next - 10'(eye_step) : eye_high_next + 10'(eye_step);
          step_next         = STEP_COMMIT;
        end
      end

      // each lane's even and odd offsets from the lock point, two word clocks a lane
      STEP_EYE_OFFSETS: begin
        lane_write = 1'b1;
        if (!second_cycle) begin
          operand_next      = 12'(even - odd);
          second_cycle_next = !failed[index];
          if (!failed[index]) begin
            offset_sum_next = offset_sum + common;
            eye_count_next  = eye_count + 3'd1;
          end
        end else begin
          second_cycle_next = 1'b0;
          if ((edges_left[0] == eye_centre && edges_right[0] == eye_centre)
              || (edges_left[1] == eye_centre && edges_right[1] == eye_centre)) begin
            w_failed = 1'b1;
            w_flags  = w_flags | (8'd1 << FLAG_NO_EYE);
          end
        end
        if (second_cycle_next) begin
          // second word clock of this lane
        end else if (int'(index) == LANES - 1) begin
          if (eye_count_next != 3'd0) begin
            mean_select_next = MEAN_OFFSET;
            step_next        = STEP_MEAN;
          end else begin
            step_next = STEP_EYE_END;
          end
        end
      end

      // each lane's data deskew from its common offset's distance to the mean, two word clocks a lane
      STEP_EYE_DESKEW: begin
        lane_write = 1'b1;
        if (!second_cycle) begin
          operand_next      = 12'(common - mean_delta);
          second_cycle_next = !failed[index];
        end else begin
          second_cycle_next = 1'b0;
        end
        if (second_cycle_next) begin
          // second word clock of this lane
        end else if (int'(index) == LANES - 1) begin
          step_next = STEP_EYE_END;
        end
      end

      STEP_EYE_END: begin
        trained_next = ~failed;
        phase_next   = TRAIN_TRACK;
        step_next    = STEP_COMMIT;
      end

      // the shadows load on the first word clock with the gate closed
      STEP_COMMIT: begin
        if (gate_closed) step_next = STEP_IDLE;
      end

      default: step_next = STEP_IDLE;
    endcase

    // The lane counter follows from the step alone, so that the read ahead can start early. It is zero
    // outside the passes, and the search step writes the searched lane, so a pass in FINE ends on it.
    // A start leaves the read ahead on this lane, as the idle step after it reads no lane.
    lane_step = lane;
    if (step == STEP_FINE)
      lane_step = '0;
    else if (step == STEP_PASS && int'(index) == LANES - 1 && phase == TRAIN_FINE)
      lane_step = fine_lane[LANE_BITS-1:0];
    else if (step == STEP_PASS || step == STEP_EDGE_END || step == STEP_FINE_BEST || step == STEP_FINE_SHORT
             || step == STEP_FINE_DELTA || step == STEP_TRACK_HOLD
             || ((step == STEP_FINE_DESKEW || step == STEP_TRACK_LANES) && second_cycle)
             || ((step == STEP_EYE_OFFSETS || step == STEP_EYE_DESKEW) && (second_cycle || failed[index])))
      lane_step = (int'(index) == LANES - 1) ? '0 : index + 1'b1;
    lane_next = lane_step;

    // the middle of the searched window
    if (step == STEP_FINE_START || (step == STEP_FINE && !all_done_next))
      sweep_code_next = 9'((small_t'({1'b0, search_low_next}) + small_t'({1'b0, search_high_next})) >>> 1);

    for (int each = 0; each < LANES; each++) begin
      if (lane_write && index == lane_t'(each)) begin
        failed_next[each] = w_failed;
        flags_next[each] = w_flags;
        absent_bursts_next[each] = w_absent_bursts;
        second_found_next[each] = w_second_found;
        first_found_next[each] = w_first_found;
        lane_first_next[each] = w_lane_first;
        lane_second_next[each] = w_lane_second;
        left_done_next[each] = w_left_done;
        right_done_next[each] = w_right_done;
        eye_left_next[each] = w_eye_left;
        eye_right_next[each] = w_eye_right;
        short_lanes_next[each] = w_short_lanes;
        deskew_next[each] = w_deskew;
        deskew_work_next[each] = w_deskew_work;
        acc_deskew_next[each] = w_acc_deskew;
        acc_phase_next[each] = w_acc_phase;
        trims_next[each] = w_trims;
      end
    end

    // Scaled codes land a word clock after their product, on a lane that no step reads then.
    for (int each = 0; each < LANES; each++) begin
      if (apply_lane == lane_t'(each)) begin
        if (apply_deskew) begin
          deskew_next[each]      = clamp_deskew(value_t'(DESKEW_MID) + (value_t'(apply_product) >>> 4));
          deskew_work_next[each] = deskew_next[each];
        end
        if (apply_work)
          deskew_work_next[each] = clamp_deskew(value_t'(apply_base) + (value_t'(apply_product) >>> 5));
        if (apply_trims) begin
          lane_trims    = trims_next[each];
          lane_trims[0] = clamp_trim(value_t'(PHASE_TRIM_MID) + (value_t'(apply_product) >>> 6));
          lane_trims[1] = clamp_trim(value_t'(PHASE_TRIM_MID) - (value_t'(apply_product) >>> 6));
          trims_next[each] = lane_trims;
        end
      end
    end

    if (start_now) begin
      step_next           = STEP_IDLE;
      lane_next           = '0;
      second_cycle_next   = 1'b0;
      update_pending_next = 1'b0;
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
      acc_common_next     = '0;
      rate_next           = '0;
      rate_fraction_next  = '0;
      acc_difference_next = '0;
      offset_mean_next    = '0;
      failed_next         = '0;
      trained_next        = '0;
      flags_next          = '0;
      first_found_next    = '0;
      second_found_next   = '0;
      absent_bursts_next  = '0;
      for (int each = 0; each < LANES; each++) begin
        deskew_next[each]      = DESKEW_MID;
        deskew_work_next[each] = DESKEW_MID;
        trims_next[each]       = {4{PHASE_TRIM_MID}};
        acc_deskew_next[each]  = '0;
        acc_phase_next[each]   = '0;
      end
    end

    // the time-out restarts with every training phase
    if (phase_next != phase) phase_bursts_next = '0;

    // The search step can write the lane that the next step reads first, so its codes pass by.
    read_first_next  = (step == STEP_FINE && index == lane_step) ? w_lane_first : lane_first[lane_step];
    read_second_next = (step == STEP_FINE && index == lane_step) ? w_lane_second : lane_second[lane_step];
  end

  // Read the next lane's burst results and state a word clock ahead, so that a step starts from
  // registers. The lanes hold their results from the update strobe on, so the early read sees the
  // same values.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      read_participated <= 1'b0;
      read_synced       <= 1'b0;
      read_stuck        <= 1'b0;
      read_spare        <= 1'b0;
      read_trim_done    <= 1'b0;
      read_short_window <= 1'b0;
      read_mismatched   <= 1'b0;
      read_clean        <= '0;
      read_votes        <= '0;
      read_total        <= '0;
      read_first        <= '0;
      read_second       <= '0;
      read_span         <= '0;
      read_offset       <= '0;
      read_best_span    <= '0;
      read_deskew       <= '0;
      read_deskew_work  <= '0;
      read_trims        <= '0;
      read_deskew_position <= '0;
      pass_votes           <= '0;
      read_phase_position  <= '0;
      read_even         <= '0;
      read_odd          <= '0;
    end else begin
      // Steps write a lane other than the one the next word clock reads, except for the search
      // step, so the lane state is read as it stands.
      read_first        <= read_first_next;
      read_second       <= read_second_next;
      read_span         <= 10'(code_span(read_first_next, read_second_next));
      read_offset       <= 10'(small_t'({1'b0, read_first_next}) - reference_first_next);
      read_best_span    <= 10'(code_span(best_first[lane_step], best_second[lane_step]));
      read_deskew       <= deskew[lane_step];
      read_deskew_work  <= deskew_work[lane_step];
      read_trims        <= trims[lane_step];
      // An element of a signed packed array reads as unsigned, so each one is cast back to signed.
      read_deskew_position <= small_t'(signed'(acc_deskew[lane_step]))
                              + times_count(small_t'(signed'(pass_votes[lane_step])), vote_count) - sum_votes;
      if (step == STEP_PASS) pass_votes[lane] <= read_votes;
      read_phase_position  <= small_t'(signed'(acc_phase[lane_step])) + votes_of(late_even[lane_step], early_even[lane_step])
                              - votes_of(late_odd[lane_step], early_odd[lane_step]);
      read_even         <= 11'(eye_offset(step_left[0], step_right[0], eye_centre));
      read_odd          <= 11'(eye_offset(step_left[1], step_right[1], eye_centre));
      read_participated <= participated[lane_step];
      read_synced       <= synced[lane_step];
      read_stuck        <= stuck_data[lane_step];
      read_spare        <= leader_spare[lane_step];
      read_trim_done    <= trim_done[lane_step];
      read_short_window <= agree_words[lane_step] < window_words;
      read_mismatched   <= mismatches[lane_step] > 16'(mismatch_limit);
      read_clean[0]     <= synced[lane_step] && (payload_words[lane_step] >= 16'(eye_min_words))
                           && (errors_even[lane_step] == 16'd0);
      read_clean[1]     <= synced[lane_step] && (payload_words[lane_step] >= 16'(eye_min_words))
                           && (errors_odd[lane_step] == 16'd0);
      read_votes        <= 10'(votes_of(late_even[lane_step], early_even[lane_step])
                           + votes_of(late_odd[lane_step], early_odd[lane_step]));
      read_total        <= 10'(late_even[lane_step]) + 10'(early_even[lane_step])
                           + 10'(late_odd[lane_step]) + 10'(early_odd[lane_step]);
    end
  end

  // codes the shadows take, from the working state
  always_comb begin
    small_t data_code;
    data_code = small_t'({1'b0, e1}) + small_t'({1'b0, e2}) + small_t'(offset_mean);
    if (phase == TRAIN_EYE)                 coded_next = eye_position;
    else if (phase == TRAIN_IDLE || phase == TRAIN_CAL
             || phase == TRAIN_EDGE || phase == TRAIN_FINE) coded_next = sweep_data;
    else if (data_code[13])                 coded_next = 10'd0;
    else if (|data_code[12:10])             coded_next = 10'd1023;
    else                                    coded_next = data_code[9:0];

    if (phase == TRAIN_EDGE || phase == TRAIN_FINE) codee_next = sweep_code;
    else if (phase == TRAIN_LOCK || phase == TRAIN_TRACK) codee_next = parity ? e2 : e1;
    else if (phase == TRAIN_EYE)                           codee_next = e1;
    else                                                   codee_next = CODE_E_RESET;
  end

  assign check_e2     = parity_out && (phase_out == TRAIN_LOCK || phase_out == TRAIN_TRACK);
  assign hold_sync    = (phase_out == TRAIN_CAL) || (phase_out == TRAIN_EDGE) || (phase_out == TRAIN_FINE);
  assign relaxed_sync = (phase_out == TRAIN_EYE);
  always_comb
    for (int each = 0; each < LANES; each++)
      cal_request[each] = (phase_out == TRAIN_CAL) && (!trim_done[each] || !searches_restarted) && !failed[each];

  assign edge_first  = e1;
  assign edge_second = e2;

  // shadows
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      phase_out  <= TRAIN_IDLE;
      parity_out <= 1'b0;
      coded      <= CODE_D_RESET;
      codee      <= CODE_E_RESET;
      for (int each = 0; each < LANES; each++) begin
        deskew_edge[each] <= DESKEW_MID;
        deskew_data[each] <= DESKEW_MID;
        phase_trim[each]  <= {4{PHASE_TRIM_MID}};
      end
    end else if (start_now) begin
      phase_out  <= TRAIN_CAL;
      parity_out <= 1'b0;
      coded      <= CODE_D_RESET;
      codee      <= CODE_E_RESET;
      for (int each = 0; each < LANES; each++) begin
        deskew_edge[each] <= DESKEW_MID;
        deskew_data[each] <= DESKEW_MID;
        phase_trim[each]  <= {4{PHASE_TRIM_MID}};
      end
    end else if (gate_closed && (step == STEP_IDLE || step == STEP_COMMIT)) begin
      phase_out   <= phase;
      parity_out  <= parity;
      coded       <= coded_next;
      codee       <= codee_next;
      deskew_edge <= deskew;
      deskew_data <= deskew_work;
      phase_trim  <= trims;
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      step             <= STEP_IDLE;
      lane             <= '0;
      second_cycle     <= 1'b0;
      update_pending   <= 1'b0;
      divide_count     <= '0;
      divide_remainder <= '0;
      divide_divisor   <= '0;
      divide_quotient  <= '0;
      share_position   <= '0;
      share_moves      <= 1'b0;
      usable           <= '0;
      all_done         <= 1'b0;
      any_missing      <= 1'b0;
      any_trained      <= 1'b0;
      any_left         <= 1'b0;
      any_right        <= 1'b0;
      sum_votes        <= '0;
      vote_total       <= '0;
      vote_count       <= '0;
      share_net        <= '0;
      share_total      <= '0;
      tracking         <= 1'b0;
      moves            <= '0;
      lane_moves       <= '0;
      hold_sum         <= '0;
      widest           <= '0;
      short_lanes      <= '0;
      reference        <= '0;
      reference_first  <= '0;
      reference_span   <= '0;
      sum_delta        <= '0;
      sum_span         <= '0;
      offset_sum       <= '0;
      eye_count        <= '0;
      mean_select      <= '0;
      mean_delta       <= '0;
      mean_span        <= '0;
      work_a           <= '0;
      work_b           <= '0;
      work_span        <= '0;
      guard            <= '0;
      guard_high       <= '0;
      guard_below      <= 1'b0;
      guard_above      <= 1'b0;
      operand          <= '0;
      operand_ratio    <= '0;
      apply_deskew     <= 1'b0;
      apply_trims      <= 1'b0;
      apply_work       <= 1'b0;
      apply_lane       <= '0;
      apply_product    <= '0;
      apply_base       <= '0;
      share_magnitude  <= '0;
      phase            <= TRAIN_IDLE;
      e1               <= CODE_E_RESET;
      e2               <= CODE_E_RESET;
      sweep_code       <= CODE_E_RESET;
      sweep_down       <= 1'b0;
      retried          <= 1'b0;
      fine_lane        <= '0;
      fine_side        <= 1'b0;
      search_low       <= 9'd0;
      search_high      <= 9'd0;
      sweep_data       <= CODE_D_RESET;
      sweep_shifted    <= 1'b0;
      eye_low          <= CODE_D_RESET;
      eye_high         <= CODE_D_RESET;
      eye_position     <= CODE_D_RESET;
      eye_centre       <= CODE_D_RESET;
      eye_k            <= 8'd0;
      eye_step         <= 8'd1;
      eye_on_left      <= 1'b1;
      lock_count       <= 8'd0;
      parity           <= 1'b0;
      acc_common       <= '0;
      rate             <= '0;
      rate_fraction    <= '0;
      acc_difference   <= '0;
      offset_mean      <= '0;
      phase_bursts     <= '0;
      trim_start       <= 1'b0;
      failed           <= '0;
      trained          <= '0;
      flags            <= '0;
      first_found      <= '0;
      second_found     <= '0;
      lane_first       <= '0;
      lane_second      <= '0;
      best_first       <= '0;
      best_second      <= '0;
      absent_bursts    <= '0;
      left_done        <= '0;
      right_done       <= '0;
      eye_left         <= '0;
      eye_right        <= '0;
      acc_deskew       <= '0;
      acc_phase        <= '0;
      for (int each = 0; each < LANES; each++) begin
        deskew[each]      <= DESKEW_MID;
        deskew_work[each] <= DESKEW_MID;
        trims[each]       <= {4{PHASE_TRIM_MID}};
      end
    end else begin
      step             <= step_next;
      lane             <= lane_next;
      second_cycle     <= second_cycle_next;
      update_pending   <= update_pending_next;
      divide_count     <= divide_count_next;
      divide_remainder <= divide_remainder_next;
      divide_divisor   <= divide_divisor_next;
      divide_quotient  <= divide_quotient_next;
      share_position   <= share_position_next;
      share_moves      <= share_moves_next;
      usable           <= usable_next;
      all_done         <= all_done_next;
      any_missing      <= any_missing_next;
      any_trained      <= any_trained_next;
      any_left         <= any_left_next;
      any_right        <= any_right_next;
      sum_votes        <= sum_votes_next;
      vote_total       <= vote_total_next;
      vote_count       <= vote_count_next;
      share_net        <= share_net_next;
      share_total      <= share_total_next;
      tracking         <= tracking_next;
      moves            <= moves_next;
      lane_moves       <= lane_moves_next;
      hold_sum         <= hold_sum_next;
      widest           <= widest_next;
      short_lanes      <= short_lanes_next;
      reference        <= reference_next;
      reference_first  <= reference_first_next;
      reference_span   <= reference_span_next;
      sum_delta        <= sum_delta_next;
      sum_span         <= sum_span_next;
      offset_sum       <= offset_sum_next;
      eye_count        <= eye_count_next;
      mean_select      <= mean_select_next;
      mean_delta       <= mean_delta_next;
      mean_span        <= mean_span_next;
      work_a           <= work_a_next;
      work_b           <= work_b_next;
      work_span        <= work_span_next;
      guard            <= guard_next;
      guard_high       <= guard_high_next;
      guard_below      <= guard_below_next;
      guard_above      <= guard_above_next;
      operand          <= operand_next;
      operand_ratio    <= (step == STEP_EYE_OFFSETS) ? phase_ratio : deskew_ratio;
      apply_deskew     <= !start_now && step == STEP_FINE_DESKEW && second_cycle && !failed[lane];
      apply_trims      <= !start_now && step == STEP_EYE_OFFSETS && second_cycle;
      apply_work       <= !start_now && step == STEP_EYE_DESKEW && second_cycle;
      apply_lane       <= lane;
      apply_product    <= 17'(scaled(operand, operand_ratio));
      apply_base       <= read_deskew;
      share_magnitude  <= unsigned'((share_net_next < 0) ? -share_net_next : share_net_next);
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
      phase_bursts     <= phase_bursts_next;
      trim_start       <= trim_start_next;
      failed           <= failed_next;
      trained          <= trained_next;
      flags            <= flags_next;
      first_found      <= first_found_next;
      second_found     <= second_found_next;
      lane_first       <= lane_first_next;
      lane_second      <= lane_second_next;
      best_first       <= best_first_next;
      best_second      <= best_second_next;
      absent_bursts    <= absent_bursts_next;
      left_done        <= left_done_next;
      right_done       <= right_done_next;
      eye_left         <= eye_left_next;
      eye_right        <= eye_right_next;
      acc_deskew       <= acc_deskew_next;
      acc_phase        <= acc_phase_next;
      deskew           <= deskew_next;
      deskew_work      <= deskew_work_next;
      trims            <= trims_next;
    end
  end

endmodule
