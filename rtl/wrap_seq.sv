// ----------------------------------------------------------------------------
// wrap_seq.sv    start-up, calibration, lock detect and standby sequencer
// ----------------------------------------------------------------------------
module wrap_seq #(
    parameter int COUNT_BITS = 18,

    // Forced level changes move the control node through C1 behind R1
    // (2.7 kOhm x 160 pF = 432 ns), so every count starts 256 cycles
    // (about 6 time constants) after the force, band or divider changes.
    parameter int SETTLE = 256,

    // Neighbour comparison. The centre tap is 15/32 of vdd (0.844 V at
    // 1.8 V), a band step is about 38 MHz against K_vco of about 130 MHz/V,
    // so 0.29 V of lock voltage, and trim forces lock plus and minus 0.225 V.
    // Band b + 1 (slower than the target at the centre tap) is kept while its
    // lock lies at most 0.106 V above the centre tap, a share of
    // 0.106 / 0.29 = 3/8 of the band step, so lock lands in 0.66 to 0.95 V
    // and the trim span stays clear of the tuning knee near 1.1 V. In counts
    // the share needs no K_vco: keep b + 1 while
    // NEIGHBOUR_DEN x (target - count(b + 1)) <= NEIGHBOUR_NUM x step.
    parameter int NEIGHBOUR_NUM = 3,
    parameter int NEIGHBOUR_DEN = 8,

    // Forced offset I_ref x R_rep against the tap step vdd/32 (0.225 V and
    // 56 mV at 1.8 V), so the coarse count difference spans 8 tap steps
    parameter int OFFSET_TAPS = 4,

    // A band step over 1/16 of the window (6 % of the frequency, five times
    // the designed step) is no band table at all
    parameter int STEP_LIMIT_SHIFT = 4,

    // pump_wait floor on wake, for the oscillator's amplitude
    parameter int WAKE_MIN = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  standby,
    input  logic [COUNT_BITS-1:0] count,

    input  logic                  valid_set,
    input  logic                  recal,
    input  logic [11:0]           codes,
    input  logic [15:0]           vvar_wait,
    input  logic [15:0]           pump_wait,
    input  logic [15:0]           search_window,
    input  logic [15:0]           trim_window,
    input  logic [15:0]           trim_target,
    input  logic [15:0]           lock_windows,

    output logic [3:0]            band,
    output logic [3:0]            trim,
    output logic [3:0]            tap,
    output logic                  force_tap,
    output logic                  offp,
    output logic                  offn,
    output logic                  hold,
    output logic                  en_bias,
    output logic                  en_vco,
    output logic                  en_buf,
    output logic                  en_cp,
    output logic                  en_pfd,
    output logic                  div_rst,
    output logic                  cal_valid,
    output logic                  cal_fail,
    output logic                  lock,
    output logic                  loss,
    output logic                  parked
);

    localparam logic [3:0] CENTRE_TAP   = 4'd7;
    localparam int         WIDE         = COUNT_BITS + 6;

    // The count reaches the window arithmetic four edges after fb, three
    // through the synchroniser and one in count_late, so the first lock window
    // opens five cycles after div32 is released. An earlier start would count
    // short.
    localparam int         FIRST_WINDOW = 5;

    typedef logic signed [WIDE-1:0] wide_t;

    typedef enum logic [4:0] {
        START,
        BIAS_WAIT,
        OSC_START,
        SEARCH,
        PAIR_LOW,
        PAIR_HIGH,
        DECIDE,
        COARSE_UP,
        COARSE_DOWN,
        PREDICT,
        TRIM_UP,
        TRIM_DOWN,
        SELECT,
        CLOSE_FORCE,
        CLOSE_PUMP,
        TRACK,
        FAILED,
        PARK_PUMP,
        PARK_CORE,
        ASLEEP,
        WAKE_PUMP
    } state_t;

    state_t                 state;
    logic                   measuring;
    logic                   step_done;
    logic [15:0]            elapsed;
    logic [COUNT_BITS-1:0]  count_late;
    logic [COUNT_BITS-1:0]  start_count;
    logic [COUNT_BITS-1:0]  counted;
    logic [3:0]             mask;
    logic [3:0]             index;
    logic [3:0]             error_code;
    logic [3:0]             best_code;
    wide_t                  best_error;
    wide_t                  error;
    wide_t                  faster_gap;
    wide_t                  residual;
    wide_t                  coarse_diff;
    wide_t                  trim_diff;
    wide_t                  product;
    wide_t                  increment;
    wide_t                  aim;
    logic                   both_slow;
    logic                   both_fast;
    logic                   bad_step;
    logic                   over;
    logic                   reject;
    logic [15:0]            streak;

    // ------------------------------------------------------------------------
    // Window arithmetic
    // ------------------------------------------------------------------------
    // Every decision reads registers alone, so that no cycle holds more than
    // one carry chain. counted is registered on every edge, and start_count
    // takes the count one edge late to match, so a window of W cycles still
    // ends on the edge that step_done marks.
    logic [15:0]           window, length;
    logic                  step_next, keep_trial;
    wide_t                 target, result, lock_error;

    assign window  = state == TRIM_UP || state == TRIM_DOWN ? trim_window : search_window;

    // Lengths are read from the registers while they run, so that a bench can
    // shorten a wait or window that has already started.
    always_comb
        case (state)
            BIAS_WAIT:  length = vvar_wait;
            CLOSE_PUMP: length = pump_wait;
            WAKE_PUMP:  length = pump_wait > 16'(WAKE_MIN) ? pump_wait : 16'(WAKE_MIN);
            TRACK:      length = measuring ? search_window : 16'(FIRST_WINDOW);
            default:    length = measuring ? window : 16'(SETTLE);
        endcase

    // step_done is the compare of the cycle before, one ahead. Every step
    // clears it as it starts, so a length below 2 runs for 2 cycles.
    assign step_next  = {1'b0, elapsed} + 17'd2 >= {1'b0, length};
    assign target     = wide_t'(search_window);
    assign result     = wide_t'(counted);
    assign lock_error = result - target;
    assign keep_trial = result >= target;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count_late <= '0;
            counted    <= '0;
        end else begin
            count_late <= count;
            counted    <= count - start_count;
        end

    // ------------------------------------------------------------------------
    // Neighbour decision
    // ------------------------------------------------------------------------
    // faster_gap is target - count(b) and residual target - count(b + 1), so
    // the band step is residual - faster_gap. DECIDE takes four cycles:
    //   0  product takes the step, both_slow and both_fast the branch
    //   1  bad_step, and product scaled by SHARE or REST
    //   2  over, the comparison of the branch
    //   3  band and residual, or the failure
    localparam wide_t SHARE = wide_t'(NEIGHBOUR_NUM);
    localparam wide_t REST  = wide_t'(NEIGHBOUR_DEN - NEIGHBOUR_NUM);
    localparam wide_t WHOLE = wide_t'(NEIGHBOUR_DEN);

    wide_t share_gap, share_sum;

    assign share_gap = WHOLE * (both_slow ? faster_gap : residual);
    assign share_sum = both_fast ? share_gap + product : share_gap - product;

    // ------------------------------------------------------------------------
    // Nearest tap and trim code
    // ------------------------------------------------------------------------
    // product steps through (code - 7) x coarse_diff for the taps and
    // level(code) x trim_diff for the trim codes, one code a cycle, because
    // level runs 8 to 15 and then 16 to 30 in steps of 2. PREDICT and SELECT
    // run as a pipeline over 20 cycles of elapsed:
    //   0      product takes code 0, increment its first step, aim the target
    //   1-16   error of code index, product steps on
    //   2-17   best_code and best_error take error_code if nearer
    //   18     reject, the range check of the nearest code
    //   19     tap or trim, or the failure
    localparam wide_t SPAN_TAPS = wide_t'(2 * OFFSET_TAPS);

    wide_t ahead, behind;

    assign ahead  = product - aim;
    assign behind = aim - product;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= START;
            measuring   <= 1'b0;
            step_done   <= 1'b0;
            elapsed     <= '0;
            start_count <= '0;
            mask        <= '0;
            index       <= '0;
            error_code  <= '0;
            best_code   <= '0;
            best_error  <= '0;
            error       <= '0;
            faster_gap  <= '0;
            residual    <= '0;
            coarse_diff <= '0;
            trim_diff   <= '0;
            product     <= '0;
            increment   <= '0;
            aim         <= '0;
            both_slow   <= 1'b0;
            both_fast   <= 1'b0;
            bad_step    <= 1'b0;
            over        <= 1'b0;
            reject      <= 1'b0;
            streak      <= '0;
            band        <= '0;
            trim        <= '0;
            tap         <= CENTRE_TAP;
            force_tap   <= 1'b0;
            offp        <= 1'b0;
            offn        <= 1'b0;
            hold        <= 1'b0;
            en_bias     <= 1'b0;
            en_vco      <= 1'b0;
            en_buf      <= 1'b0;
            en_cp       <= 1'b0;
            en_pfd      <= 1'b0;
            div_rst     <= 1'b1;
            cal_valid   <= 1'b0;
            cal_fail    <= 1'b0;
            lock        <= 1'b0;
            loss        <= 1'b0;
            parked      <= 1'b0;
        end else if (standby && state != PARK_PUMP && state != PARK_CORE && state != ASLEEP) begin
            // park: detector and pump off, preset tap held on the node
            state     <= PARK_PUMP;
            measuring <= 1'b0;
            en_pfd    <= 1'b0;
            en_cp     <= 1'b0;
            force_tap <= 1'b0;
            offp      <= 1'b0;
            offn      <= 1'b0;
            hold      <= 1'b1;
            lock      <= 1'b0;
        end else if (recal) begin
            start_calibration();
        end else if (valid_set) begin
            band      <= codes[3:0];
            trim      <= codes[7:4];
            tap       <= codes[11:8];
            cal_valid <= 1'b1;
            cal_fail  <= 1'b0;
            close_loop();
        end else begin
            if (elapsed != 16'hffff)
                elapsed <= elapsed + 1'b1;
            step_done <= step_next;

            case (state)
                // --------------------------------------------------------
                // Start-up
                // --------------------------------------------------------
                START:
                    start_calibration();

                BIAS_WAIT:
                    if (step_done) begin
                        state     <= OSC_START;
                        restart();
                        en_vco    <= 1'b1;
                        en_buf    <= 1'b1;
                        force_tap <= 1'b1;
                        tap       <= CENTRE_TAP;
                    end

                OSC_START:
                    if (step_done) begin
                        state   <= SEARCH;
                        restart();
                        div_rst <= 1'b0;
                        band    <= 4'b1000;
                        mask    <= 4'b1000;
                    end

                // --------------------------------------------------------
                // Measurements
                // --------------------------------------------------------
                SEARCH, PAIR_LOW, PAIR_HIGH, COARSE_UP, COARSE_DOWN, TRIM_UP, TRIM_DOWN:
                    if (step_done && !measuring) begin
                        measuring   <= 1'b1;
                        start_count <= count_late;
                        restart();
                    end else if (step_done) begin
                        measuring <= 1'b0;
                        restart();
                        measured();
                    end

                DECIDE:
                    case (elapsed)
                        16'd0: begin
                            product   <= residual - faster_gap;
                            both_slow <= faster_gap > 0;
                            both_fast <= faster_gap <= 0 && residual <= 0;
                        end
                        16'd1: begin
                            bad_step <= (product <= 0 || product > target >>> STEP_LIMIT_SHIFT);
                            product  <= both_fast ? REST * product : SHARE * product;
                        end
                        16'd2:
                            over <= both_fast ? share_sum < 0 : share_sum > 0;
                        default:
                            if (bad_step || (both_slow || both_fast) && over)
                                fail();
                            else begin
                                // keep the faster band b and its residual
                                if (both_slow || !both_fast && over) begin
                                    band     <= band - 4'd1;
                                    residual <= faster_gap;
                                end
                                state <= COARSE_UP;
                                restart();
                                offp  <= 1'b1;
                            end
                    endcase

                // --------------------------------------------------------
                // Nearest-code searches
                // --------------------------------------------------------
                PREDICT, SELECT: begin
                    if (elapsed == 16'd0) begin
                        product   <= state == PREDICT ? coarse_diff - (coarse_diff <<< 3)
                                                      : trim_diff <<< 3;
                        increment <= state == PREDICT ? coarse_diff : trim_diff;
                        aim       <= state == PREDICT ? SPAN_TAPS * residual
                                                      : wide_t'(trim_target);
                        index     <= '0;
                    end
                    if (elapsed >= 16'd1 && elapsed <= 16'd16) begin
                        error      <= ahead < 0 ? behind : ahead;
                        error_code <= index;
                        product    <= product + increment;
                        index      <= index + 1'b1;
                        if (state == SELECT && index == 4'd7)
                            increment <= trim_diff <<< 1;
                    end
                    if (elapsed >= 16'd2 && elapsed <= 16'd17
                            && (elapsed == 16'd2 || error < best_error)) begin
                        best_code  <= error_code;
                        best_error <= error;
                    end
                    if (elapsed == 16'd18)
                        reject <= state == PREDICT
                                  ? (coarse_diff <= 0 || 2 * best_error > coarse_diff)
                                  : (trim_diff <= 0 || 16 * best_error > wide_t'(trim_target));
                    if (elapsed == 16'd19)
                        searched();
                end

                // --------------------------------------------------------
                // Loop closure and lock detect
                // --------------------------------------------------------
                CLOSE_FORCE:
                    if (step_done) begin
                        state     <= CLOSE_PUMP;
                        restart();
                        force_tap <= 1'b0;
                        en_cp     <= 1'b1;
                    end

                CLOSE_PUMP, WAKE_PUMP:
                    if (step_done)
                        start_tracking();

                TRACK: begin
                    hold <= 1'b0;
                    if (step_done) begin
                        measuring   <= 1'b1;
                        start_count <= count_late;
                        restart();
                    end
                    if (step_done && measuring) begin
                        if (lock_error >= -1 && lock_error <= 1) begin
                            if (streak != 16'hffff)
                                streak <= streak + 1'b1;
                            if (streak + 17'd1 >= 17'(lock_windows))
                                lock <= 1'b1;
                        end else begin
                            streak <= '0;
                            if (lock) begin
                                lock <= 1'b0;
                                loss <= 1'b1;
                            end
                        end
                    end
                end

                FAILED: ;

                // --------------------------------------------------------
                // Standby and wake
                // --------------------------------------------------------
                PARK_PUMP: begin
                    state   <= PARK_CORE;
                    en_buf  <= 1'b0;
                    div_rst <= 1'b1;
                    en_vco  <= 1'b0;
                    en_bias <= 1'b0;
                end

                PARK_CORE: begin
                    state  <= ASLEEP;
                    parked <= 1'b1;
                end

                ASLEEP:
                    if (!standby) begin
                        parked <= 1'b0;
                        if (cal_valid) begin
                            state   <= WAKE_PUMP;
                            restart();
                            en_bias <= 1'b1;
                            en_vco  <= 1'b1;
                            en_buf  <= 1'b1;
                            en_cp   <= 1'b1;
                            loss    <= 1'b0;
                        end else
                            start_calibration();
                    end

                default:
                    fail();
            endcase
        end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    task automatic restart();
        elapsed   <= '0;
        step_done <= 1'b0;
    endtask

    task automatic start_calibration();
        state     <= BIAS_WAIT;
        measuring <= 1'b0;
        restart();
        tap       <= CENTRE_TAP;
        force_tap <= 1'b0;
        offp      <= 1'b0;
        offn      <= 1'b0;
        hold      <= 1'b0;
        en_bias   <= 1'b1;
        en_vco    <= 1'b0;
        en_buf    <= 1'b0;
        en_cp     <= 1'b0;
        en_pfd    <= 1'b0;
        div_rst   <= 1'b1;
        cal_valid <= 1'b0;
        cal_fail  <= 1'b0;
        lock      <= 1'b0;
        loss      <= 1'b0;
    endtask

    task automatic close_loop();
        state     <= CLOSE_FORCE;
        measuring <= 1'b0;
        restart();
        force_tap <= 1'b1;
        offp      <= 1'b0;
        offn      <= 1'b0;
        hold      <= 1'b0;
        en_bias   <= 1'b1;
        en_vco    <= 1'b1;
        en_buf    <= 1'b1;
        en_cp     <= 1'b0;
        en_pfd    <= 1'b0;
        div_rst   <= 1'b1;
        lock      <= 1'b0;
        loss      <= 1'b0;
    endtask

    // div32 and the detector are released on the same reference edge
    task automatic start_tracking();
        state     <= TRACK;
        measuring <= 1'b0;
        restart();
        div_rst   <= 1'b0;
        en_pfd    <= 1'b1;
        streak    <= '0;
    endtask

    task automatic fail();
        state     <= FAILED;
        measuring <= 1'b0;
        cal_fail  <= 1'b1;
        force_tap <= 1'b1;
        offp      <= 1'b0;
        offn      <= 1'b0;
        div_rst   <= 1'b1;
    endtask

    task automatic measured();
        case (state)
            SEARCH:
                if (mask == 4'b0001) begin
                    // pair the result with its slower neighbour
                    state <= PAIR_LOW;
                    if (keep_trial)
                        band <= band == 4'd15 ? 4'd14 : band;
                    else
                        band <= band & ~mask;
                end else begin
                    mask <= mask >> 1;
                    band <= (keep_trial ? band : band & ~mask) | (mask >> 1);
                end

            PAIR_LOW: begin
                state      <= PAIR_HIGH;
                faster_gap <= target - result;
                band       <= band + 1'b1;
            end

            PAIR_HIGH: begin
                state    <= DECIDE;
                residual <= target - result;
            end

            // the up count waits in the difference register
            COARSE_UP: begin
                state       <= COARSE_DOWN;
                coarse_diff <= result;
                offp       <= 1'b0;
                offn       <= 1'b1;
            end

            COARSE_DOWN: begin
                state       <= PREDICT;
                coarse_diff <= coarse_diff - result;
                offn        <= 1'b0;
            end

            TRIM_UP: begin
                state     <= TRIM_DOWN;
                trim_diff <= result;
                offp       <= 1'b0;
                offn       <= 1'b1;
            end

            TRIM_DOWN: begin
                state     <= SELECT;
                trim_diff <= trim_diff - result;
                offn      <= 1'b0;
            end

            default: fail();
        endcase
    endtask

    // The lock tap must lie inside the ladder, and the nearest trim code within
    // half a trim step of the target.
    task automatic searched();
        if (reject)
            fail();
        else if (state == PREDICT) begin
            state <= TRIM_UP;
            tap   <= best_code;
            restart();
            offp  <= 1'b1;
        end else begin
            trim      <= best_code;
            cal_valid <= 1'b1;
            close_loop();
        end
    endtask

endmodule
