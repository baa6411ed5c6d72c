// Prints the interpolator selects and weights that the control logic gives for each code in turn.
`timescale 1ps / 1ps

module ulutaps_decode_tb;

    // DUT PORTS
    logic       lclk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ref_lost = 1'b0;
    logic       enable = 1'b0;
    logic       restart = 1'b0;
    logic       monitor_enable = 1'b0;
    logic [3:0] start_code = 4'd0;
    logic [7:0] lock_cycles = 8'd64;
    logic [5:0] icode = 6'd0;
    logic       late = 1'b0;
    logic [3:0] guard = 4'd0;
    logic       mon_early = 1'b0;
    logic       mon_late = 1'b0;
    logic       rail_low = 1'b0;
    logic       rail_high = 1'b0;

    logic [3:0] code;
    logic       preset, pump_on, lock, cal_fail, searching;
    logic       monitor_flag, rail_low_seen, rail_high_seen;
    logic [3:0] select_even, select_odd;
    logic [7:0] weight;

    ulutaps_control dut (.*);

    always #1000 lclk = ~lclk;

    // CODES 0 TO 63 AND BACK TO 0
    // One code a cycle, as a register write loads it. The outputs are read on
    // the falling edge, half a cycle after the rising edge that takes the code,
    // and an unknown bit prints as x.
    initial begin
        repeat (3) @(posedge lclk);
        rst_n = 1'b1;
        repeat (3) @(posedge lclk);
        for (int step = 0; step <= 64; step++) begin
            @(negedge lclk);
            icode = 6'(step);
            @(negedge lclk);
            $display("code %0d select_even %b select_odd %b weight %b", step % 64, select_even, select_odd, weight);
        end
        $display("decode done");
        $finish;
    end

endmodule
