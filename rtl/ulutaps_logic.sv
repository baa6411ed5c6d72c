// DLL logic: host registers in pclk, sequencer in lclk, and the crossings between them.
module ulutaps_logic (
    // host bus, pclk domain
    input  logic       pclk,
    input  logic       presetn,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    // analog side, lclk domain
    input  logic       lclk,
    input  logic       ref_lost,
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
    output logic [3:0] select_even,
    output logic [3:0] select_odd,
    output logic [7:0] weight
);

    // RESETS
    // presetn resets both domains at once. The lclk settings and the flag
    // counter leave out ref_lost, so a lost reference keeps the host's fields
    // and never moves the Gray count by more than one step.
    logic pclk_rst_n, lclk_rst_n;

    ulutaps_reset_sync pclk_reset (.clk(pclk), .rst_n(presetn), .rst_n_out(pclk_rst_n));
    ulutaps_reset_sync lclk_reset (.clk(lclk), .rst_n(presetn), .rst_n_out(lclk_rst_n));

    // REGISTERS
    logic       enable, monitor_enable, restart_toggle;
    logic [3:0] start_code;
    logic [7:0] lock_cycles;
    logic [5:0] icode;
    logic       lock_p, cal_fail_p, rail_low_p, rail_high_p, searching_p, ref_lost_p;
    logic       updating;
    logic [3:0] code_p;
    logic [7:0] monitor_gray_p;

    ulutaps_registers registers (
        .pclk           (pclk),
        .presetn        (pclk_rst_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .enable         (enable),
        .monitor_enable (monitor_enable),
        .restart_toggle (restart_toggle),
        .start_code     (start_code),
        .lock_cycles    (lock_cycles),
        .icode          (icode),
        .lock           (lock_p),
        .cal_fail       (cal_fail_p),
        .rail_low       (rail_low_p),
        .rail_high      (rail_high_p),
        .searching      (searching_p),
        .ref_lost       (ref_lost_p),
        .updating       (updating),
        .code           (code_p),
        .monitor_gray   (monitor_gray_p)
    );

    // SETTINGS INTO LCLK
    // start_code, lock_cycles and icode cross as one word, so the sequencer
    // and the interpolator never see a mix of old and new bits.
    logic [3:0] start_code_l;
    logic [7:0] lock_cycles_l;
    logic [5:0] icode_l;

    ulutaps_word_sync #(
        .WIDTH      (18),
        .RESET_WORD ({4'd0, 8'd64, 6'd0})
    ) settings_sync (
        .source_clk   (pclk),
        .source_rst_n (pclk_rst_n),
        .source_word  ({start_code, lock_cycles, icode}),
        .source_busy  (updating),
        .target_clk   (lclk),
        .target_rst_n (lclk_rst_n),
        .target_word  ({start_code_l, lock_cycles_l, icode_l})
    );

    // RESTART INTO LCLK
    // Each request flips a toggle in pclk, which becomes one lclk cycle of
    // restart whatever the ratio of the clocks.
    logic restart_toggle_l, restart_toggle_seen, restart;

    ulutaps_sync restart_sync (
        .clk   (lclk),
        .rst_n (lclk_rst_n),
        .in    (restart_toggle),
        .out   (restart_toggle_l)
    );

    always_ff @(posedge lclk or negedge lclk_rst_n)
        if (!lclk_rst_n) begin
            restart_toggle_seen <= 1'b0;
            restart             <= 1'b0;
        end else begin
            restart_toggle_seen <= restart_toggle_l;
            restart             <= restart_toggle_l != restart_toggle_seen;
        end

    // SEQUENCER
    // enable and monitor_enable pass the sequencer's own synchronisers.
    logic cal_fail, searching, monitor_flag, rail_low_seen, rail_high_seen;

    ulutaps_control control (
        .lclk           (lclk),
        .rst_n          (presetn),
        .ref_lost       (ref_lost),
        .enable         (enable),
        .restart        (restart),
        .monitor_enable (monitor_enable),
        .start_code     (start_code_l),
        .lock_cycles    (lock_cycles_l),
        .icode          (icode_l),
        .late           (late),
        .guard          (guard),
        .mon_early      (mon_early),
        .mon_late       (mon_late),
        .rail_low       (rail_low),
        .rail_high      (rail_high),
        .code           (code),
        .preset         (preset),
        .pump_on        (pump_on),
        .lock           (lock),
        .cal_fail       (cal_fail),
        .searching      (searching),
        .monitor_flag   (monitor_flag),
        .rail_low_seen  (rail_low_seen),
        .rail_high_seen (rail_high_seen),
        .select_even    (select_even),
        .select_odd     (select_odd),
        .weight         (weight)
    );

    // MONITOR FLAG COUNT
    // A Gray count changes one bit for each flag, so pclk samples a value the
    // count passed through even while flags arrive every lclk cycle.
    logic [7:0] monitor_binary, monitor_next, monitor_gray;

    assign monitor_next = monitor_binary + {7'd0, monitor_flag};

    always_ff @(posedge lclk or negedge lclk_rst_n)
        if (!lclk_rst_n) begin
            monitor_binary <= 8'd0;
            monitor_gray   <= 8'd0;
        end else begin
            monitor_binary <= monitor_next;
            monitor_gray   <= monitor_next ^ (monitor_next >> 1);
        end

    // STATUS INTO PCLK
    ulutaps_sync #(.WIDTH(14)) status_sync (
        .clk   (pclk),
        .rst_n (pclk_rst_n),
        .in    ({lock, cal_fail, rail_low_seen, rail_high_seen, searching, ref_lost, monitor_gray}),
        .out   ({lock_p, cal_fail_p, rail_low_p, rail_high_p, searching_p, ref_lost_p, monitor_gray_p})
    );

    // The held code changes by several bits at once, so it crosses as a word.
    /* verilator lint_off PINCONNECTEMPTY */
    ulutaps_word_sync #(.WIDTH(4)) code_sync (
        .source_clk   (lclk),
        .source_rst_n (lclk_rst_n),
        .source_word  (code),
        .source_busy  (),
        .target_clk   (pclk),
        .target_rst_n (pclk_rst_n),
        .target_word  (code_p)
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
