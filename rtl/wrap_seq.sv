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

    // The count reaches the sequencer three edges after fb, so the first lock
    // window opens four cycles after div32 is released, once fb has run
    // through the synchroniser. An earlier start would count three edges short.
    localparam int         FIRST_WINDOW = 4;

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
    logic [15:0]            elapsed;
    logic [COUNT_BITS-1:0]  start_count;
    logic [COUNT_BITS-1:0]  count_low;
    logic [COUNT_BITS-1:0]  count_high;
    logic [3:0]             mask;
    logic [3:0]             index;
    logic [3:0]             best_code;
    wide_t                  best_error;
    wide_t                  residual;
    wide_t                  coarse_diff;
    wide_t                  trim_diff;
    wide_t                  product;
    logic [15:0]            streak;

    // ------------------------------------------------------------------------
    // Window arithmetic
    // ------------------------------------------------------------------------
    logic [COUNT_BITS-1:0] counted;
    logic [15:0]           window, length;
    logic                  step_done, keep_trial;
    wide_t                 target, result, low, high, step, lock_error;

    assign counted = count - start_count;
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

    assign step_done  = {1'b0, elapsed} + 17'd1 >= {1'b0, length};
    assign target     = wide_t'(search_window);
    assign result     = wide_t'(counted);
    assign low        = wide_t'(count_low);
    assign high       = wide_t'(count_high);
    assign step       = low - high;
    assign lock_error = result - target;
    assign keep_trial = result >= target;

    // ------------------------------------------------------------------------
    // Neighbour decision
    // ------------------------------------------------------------------------
    localparam wide_t SHARE = wide_t'(NEIGHBOUR_NUM);
    localparam wide_t REST  = wide_t'(NEIGHBOUR_DEN - NEIGHBOUR_NUM);
    localparam wide_t WHOLE = wide_t'(NEIGHBOUR_DEN);

    logic       band_fail;
    logic [3:0] band_pick;
    wide_t      band_residual;

    always_comb begin
        band_fail = 1'b0;
        band_pick = band - 4'd1;
        if (step <= 0 || step > target >>> STEP_LIMIT_SHIFT)
            band_fail = 1'b1;
        else if (low < target)
            band_fail = WHOLE * (target - low) > SHARE * step;
        else if (high >= target) begin
            band_pick = band;
            band_fail = WHOLE * (high - target) > REST * step;
        end else if (WHOLE * (target - high) <= SHARE * step)
            band_pick = band;
        band_residual = target - (band_pick == band ? high : low);
    end

    // ------------------------------------------------------------------------
    // Nearest tap and trim code
    // ------------------------------------------------------------------------
    // product steps through (code - 7) x coarse_diff for the taps and
    // level(code) x trim_diff for the trim codes, one code a cycle, because
    // level runs 8 to 15 and then 16 to 30 in steps of 2.
    localparam wide_t SPAN_TAPS = wide_t'(2 * OFFSET_TAPS);

    wide_t candidate, candidate_error, product_step;

    assign candidate       = state == PREDICT ? SPAN_TAPS * residual - product
                                              : product - wide_t'(trim_target);
    assign candidate_error = candidate < 0 ? -candidate : candidate;
    assign product_step    = state == PREDICT ? coarse_diff
                                              : index[3] ? trim_diff <<< 1 : trim_diff;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= START;
            measuring   <= 1'b0;
            elapsed     <= '0;
            start_count <= '0;
            count_low   <= '0;
            count_high  <= '0;
            mask        <= '0;
            index       <= '0;
            best_code   <= '0;
            best_error  <= '0;
            residual    <= '0;
            coarse_diff <= '0;
            trim_diff   <= '0;
            product     <= '0;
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

            case (state)
                // --------------------------------------------------------
                // Start-up
                // --------------------------------------------------------
                START:
                    start_calibration();

                BIAS_WAIT:
                    if (step_done) begin
                        state     <= OSC_START;
                        elapsed   <= '0;
                        en_vco    <= 1'b1;
                        en_buf    <= 1'b1;
                        force_tap <= 1'b1;
                        tap       <= CENTRE_TAP;
                    end

                OSC_START:
                    if (step_done) begin
                        state   <= SEARCH;
                        elapsed <= '0;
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
                        start_count <= count;
                        elapsed     <= '0;
                    end else if (step_done) begin
                        measuring <= 1'b0;
                        elapsed   <= '0;
                        measured();
                    end

                DECIDE:
                    if (band_fail)
                        fail();
                    else begin
                        state    <= COARSE_UP;
                        band     <= band_pick;
                        residual <= band_residual;
                        elapsed  <= '0;
                        offp     <= 1'b1;
                    end

                // --------------------------------------------------------
                // Nearest-code searches
                // --------------------------------------------------------
                PREDICT, SELECT: begin
                    if (index == 4'd0 || candidate_error < best_error) begin
                        best_code  <= index;
                        best_error <= candidate_error;
                    end
                    index   <= index + 1'b1;
                    product <= product + product_step;
                    if (index == 4'd15)
                        searched();
                end

                // --------------------------------------------------------
                // Loop closure and lock detect
                // --------------------------------------------------------
                CLOSE_FORCE:
                    if (step_done) begin
                        state     <= CLOSE_PUMP;
                        elapsed   <= '0;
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
                        start_count <= count;
                        elapsed     <= '0;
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
                            elapsed <= '0;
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
    task automatic start_calibration();
        state     <= BIAS_WAIT;
        measuring <= 1'b0;
        elapsed   <= '0;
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
        elapsed   <= '0;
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
        elapsed   <= '0;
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
                state     <= PAIR_HIGH;
                count_low <= counted;
                band      <= band + 1'b1;
            end

            PAIR_HIGH: begin
                state      <= DECIDE;
                count_high <= counted;
            end

            COARSE_UP: begin
                state      <= COARSE_DOWN;
                count_high <= counted;
                offp       <= 1'b0;
                offn       <= 1'b1;
            end

            COARSE_DOWN: begin
                state       <= PREDICT;
                coarse_diff <= high - result;
                product     <= 7 * (result - high);
                offn        <= 1'b0;
                index       <= '0;
            end

            TRIM_UP: begin
                state      <= TRIM_DOWN;
                count_high <= counted;
                offp       <= 1'b0;
                offn       <= 1'b1;
            end

            TRIM_DOWN: begin
                state     <= SELECT;
                trim_diff <= high - result;
                product   <= (high - result) <<< 3;
                offn      <= 1'b0;
                index     <= '0;
            end

            default: fail();
        endcase
    endtask

    // The last candidate is compared here as well, because best_error only
    // takes it on this edge.
    task automatic searched();
        logic [3:0] code;
        wide_t      error;
        code  = candidate_error < best_error ? index : best_code;
        error = candidate_error < best_error ? candidate_error : best_error;
        if (state == PREDICT) begin
            // the lock tap must lie inside the ladder
            if (coarse_diff <= 0 || 2 * error > coarse_diff)
                fail();
            else begin
                state   <= TRIM_UP;
                tap     <= code;
                elapsed <= '0;
                offp    <= 1'b1;
            end
        end else begin
            // the nearest code must lie within half a trim step of the target
            if (trim_diff <= 0 || 16 * error > wide_t'(trim_target))
                fail();
            else begin
                trim      <= code;
                cal_valid <= 1'b1;
                close_loop();
            end
        end
    endtask

endmodule
