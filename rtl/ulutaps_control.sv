// Code search, tracking supervision and interpolator decode of the DLL in the lclk domain.
module ulutaps_control (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic       ref_lost,
    input  logic       enable,
    input  logic       restart,
    input  logic       monitor_enable,
    input  logic [3:0] start_code,
    input  logic [7:0] lock_cycles,
    input  logic [5:0] icode,
    input  logic       late,
    input  logic [3:0] guard,           // samples of phases 2, 3, 5, 6
    input  logic       mon_early,
    input  logic       mon_late,
    input  logic       rail_low,
    input  logic       rail_high,
    output logic [3:0] code,
    output logic       preset,
    output logic       pump_on,
    output logic       lock,
    output logic       cal_fail,
    output logic       searching,
    output logic       monitor_flag,
    output logic       rail_low_seen,
    output logic       rail_high_seen,
    output logic [3:0] select_even,
    output logic [3:0] select_odd,
    output logic [7:0] weight
);

    // Two synchroniser cycles plus two settling cycles, so the first counted
    // sample was taken by the sampler two lclk cycles after the code changed.
    localparam logic [2:0] FIRST_SAMPLE = 3'd3;
    localparam logic [2:0] LAST_SAMPLE  = 3'd6;
    localparam logic [3:0] GUARD_PASS   = 4'b1100;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        TRACK,
        FAILED
    } state_t;

    // RESET
    // ref_lost asserts the domain reset at once, because lclk stops with the
    // reference. Release is retimed to lclk.
    logic       reset_in_n;
    logic [1:0] reset_sync;
    logic       domain_rst_n;

    assign reset_in_n = rst_n & ~ref_lost;

    always_ff @(posedge lclk or negedge reset_in_n)
        if (!reset_in_n) reset_sync <= 2'b00;
        else             reset_sync <= {reset_sync[0], 1'b1};

    assign domain_rst_n = reset_sync[1];

    // SYNCHRONISERS
    logic [11:0] async_in, meta, synced;

    assign async_in = {enable, restart, monitor_enable, late, guard,
                       mon_early, mon_late, rail_low, rail_high};

    always_ff @(posedge lclk or negedge domain_rst_n)
        if (!domain_rst_n) begin
            meta   <= '0;
            synced <= '0;
        end else begin
            meta   <= async_in;
            synced <= meta;
        end

    logic       enable_s, restart_s, monitor_enable_s, late_s;
    logic [3:0] guard_s;
    logic       mon_early_s, mon_late_s, rail_low_s, rail_high_s;

    assign {enable_s, restart_s, monitor_enable_s, late_s, guard_s,
            mon_early_s, mon_late_s, rail_low_s, rail_high_s} = synced;

    logic guard_ok, monitor_clear, flag, rail;

    assign guard_ok      = guard_s == GUARD_PASS;
    assign monitor_clear = ~mon_early_s & mon_late_s;
    assign flag          = monitor_enable_s & ~monitor_clear;
    assign rail          = rail_low_s | rail_high_s;

    // SEQUENCER STATE
    state_t     state, state_next;
    logic [3:0] code_held, code_next;
    logic [2:0] step, step_next;
    logic [2:0] late_count, late_count_next;
    logic [2:0] pass_count, pass_count_next;
    logic       seen_early, seen_early_next;
    logic       failed_once, failed_once_next;
    logic [7:0] lock_count, lock_count_next;
    logic       lock_next;
    logic [3:0] flag_run, flag_run_next;
    logic       guard_missed, guard_missed_next;
    logic       preset_n, searching_n;

    // SEARCH STEP
    logic [2:0] late_total, pass_total;
    logic       reading_late, guard_pass;

    assign late_total   = late_count + {2'b00, late_s};
    assign pass_total   = pass_count + {2'b00, guard_ok};
    assign reading_late = late_total >= 3'd2;    // a tie sits on the reference edge
    assign guard_pass   = pass_total >= 3'd3;

    // LOCK COUNT
    logic [7:0] lock_target, lock_count_inc;
    logic       count_ok, count_reached;

    assign lock_target    = (lock_cycles == 8'd0) ? 8'd1 : lock_cycles;
    assign lock_count_inc = lock_count + 8'd1;
    assign count_reached  = lock_count >= lock_target - 8'd1;
    assign count_ok       = ~flag & guard_ok;

    // NEXT STATE
    logic failure;

    always_comb begin
        state_next        = state;
        code_next         = code_held;
        step_next         = step;
        late_count_next   = late_count;
        pass_count_next   = pass_count;
        seen_early_next   = seen_early;
        failed_once_next  = failed_once;
        lock_count_next   = lock_count;
        lock_next         = lock;
        flag_run_next     = flag_run;
        guard_missed_next = guard_missed;
        failure           = 1'b0;

        case (state)
            IDLE: begin
                state_next       = SEARCH;
                code_next        = start_code;
                step_next        = 3'd0;
                late_count_next  = 3'd0;
                pass_count_next  = 3'd0;
                seen_early_next  = 1'b0;
                failed_once_next = 1'b0;
            end

            SEARCH: begin
                if (step != LAST_SAMPLE) begin
                    step_next = step + 3'd1;
                    if (step >= FIRST_SAMPLE) begin
                        late_count_next = late_total;
                        pass_count_next = pass_total;
                    end
                end else begin
                    step_next       = 3'd0;
                    late_count_next = 3'd0;
                    pass_count_next = 3'd0;

                    // A late reading with no early one before it is an alias
                    // of a line shorter than half a period, so it steps on.
                    if (!reading_late || !seen_early) begin
                        if (!reading_late) seen_early_next = 1'b1;
                        if (code_held == 4'd15) failure = 1'b1;
                        else                    code_next = code_held + 4'd1;
                    end else if (guard_pass) begin
                        state_next        = TRACK;
                        lock_count_next   = 8'd0;
                        flag_run_next     = 4'd0;
                        guard_missed_next = 1'b0;
                    end else begin
                        failure = 1'b1;
                    end
                end
            end

            TRACK: begin
                // Two failing guard samples in a row end tracking, so one bad
                // sample near a sampler's decision point is ridden out.
                guard_missed_next = ~guard_ok;
                if (rail || (guard_missed && !guard_ok)) begin
                    failure = 1'b1;
                end else begin
                    if (!count_ok)                 lock_count_next = 8'd0;
                    else if (lock_count != 8'hff)  lock_count_next = lock_count_inc;

                    if (!lock && count_ok && count_reached) begin
                        lock_next        = 1'b1;
                        failed_once_next = 1'b0;
                    end

                    // Drop lock on the sixteenth flag in a row but keep the
                    // code and the pump, so drift alone never restarts.
                    if (!flag) begin
                        flag_run_next = 4'd0;
                    end else if (flag_run == 4'd15) begin
                        flag_run_next   = 4'd0;
                        lock_next       = 1'b0;
                        lock_count_next = 8'd0;
                    end else begin
                        flag_run_next = flag_run + 4'd1;
                    end
                end
            end

            FAILED: ;
        endcase

        // Failure: restart from code 0 once, then give up
        if (failure) begin
            lock_next = 1'b0;
            if (failed_once) begin
                state_next = FAILED;
            end else begin
                state_next       = SEARCH;
                failed_once_next = 1'b1;
                code_next        = 4'd0;
                step_next        = 3'd0;
                late_count_next  = 3'd0;
                pass_count_next  = 3'd0;
                seen_early_next  = 1'b0;
            end
        end

        // Preset while disabled or restarting
        if (!enable_s || restart_s) begin
            state_next       = IDLE;
            code_next        = start_code;
            lock_next        = 1'b0;
            failed_once_next = 1'b0;
        end
    end

    // REGISTERS
    always_ff @(posedge lclk or negedge domain_rst_n)
        if (!domain_rst_n) begin
            state          <= IDLE;
            code_held      <= 4'd0;
            step           <= 3'd0;
            late_count     <= 3'd0;
            pass_count     <= 3'd0;
            seen_early     <= 1'b0;
            failed_once    <= 1'b0;
            lock_count     <= 8'd0;
            lock           <= 1'b0;
            flag_run       <= 4'd0;
            guard_missed   <= 1'b0;
            preset_n       <= 1'b0;
            pump_on        <= 1'b0;
            searching_n    <= 1'b0;
            cal_fail       <= 1'b0;
            monitor_flag   <= 1'b0;
            rail_low_seen  <= 1'b0;
            rail_high_seen <= 1'b0;
        end else begin
            state        <= state_next;
            code_held    <= code_next;
            step         <= step_next;
            late_count   <= late_count_next;
            pass_count   <= pass_count_next;
            seen_early   <= seen_early_next;
            failed_once  <= failed_once_next;
            lock_count   <= lock_count_next;
            lock         <= lock_next;
            flag_run     <= flag_run_next;
            guard_missed <= guard_missed_next;

            preset_n     <= state_next == TRACK;
            pump_on      <= state_next == TRACK;
            searching_n  <= state_next == TRACK || state_next == FAILED;
            cal_fail     <= state_next == FAILED;
            monitor_flag <= state == TRACK && flag;

            if (state_next == IDLE) begin
                rail_low_seen  <= 1'b0;
                rail_high_seen <= 1'b0;
            end else if (state == TRACK) begin
                rail_low_seen  <= rail_low_seen | rail_low_s;
                rail_high_seen <= rail_high_seen | rail_high_s;
            end
        end

    // Every register resets to zero, so the all-zero start that Verilator
    // gives before any reset edge is already the preset state. The start code
    // reaches the line during reset too, while lclk is stopped.
    assign preset    = ~preset_n;
    assign searching = ~searching_n;
    assign code      = (state == IDLE) ? start_code : code_held;

    // INTERPOLATOR
    // Code 8s + w mixes phase s and s + 1 with w units on s + 1. The even and
    // odd muxes take turns, so the side that moves at a sector boundary
    // carries no units.
    logic [5:0] icode_held;
    logic [2:0] sector, fine;
    logic [1:0] even_index, odd_index;
    logic [3:0] odd_units;

    always_ff @(posedge lclk or negedge domain_rst_n)
        if (!domain_rst_n) icode_held <= 6'd0;
        else               icode_held <= icode;

    assign sector = icode_held[5:3];
    assign fine   = icode_held[2:0];

    // Phase 2k is even input k and phase 2k + 1 odd input k
    assign even_index = sector[2:1] + {1'b0, sector[0]};
    assign odd_index  = sector[2:1];
    assign odd_units  = sector[0] ? 4'd8 - {1'b0, fine} : {1'b0, fine};

    assign select_even = 4'b0001 << even_index;
    assign select_odd  = 4'b0001 << odd_index;

    always_comb
        for (int i = 0; i < 8; i++)
            weight[i] = odd_units > 4'(i);

endmodule
