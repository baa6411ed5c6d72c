// ulutaps_control behind one input and one output vector for ngspice d_cosim.
module ulutaps_cosim (
    input  logic [31:0] inputs,
    output logic [27:0] outputs
);

    logic       lclk, rst_n, ref_lost, enable, monitor_enable;
    logic       restart;
    logic [3:0] start_code;
    logic [7:0] lock_cycles;
    logic [5:0] icode;
    logic       late;
    logic [3:0] guard;
    logic       mon_early, mon_late, rail_low, rail_high;

    logic [3:0] code;
    logic       preset, pump_on, lock, cal_fail, searching;
    logic       monitor_flag, rail_low_seen, rail_high_seen;
    logic [3:0] select_even, select_odd;
    logic [7:0] weight;

    // Restart is left out because d_cosim ports carry at most 32 bits, and
    // enable low restarts the search the same way.
    assign restart = 1'b0;

    // d_cosim connects its first node to the most significant bit
    assign {lclk, rst_n, ref_lost, enable, monitor_enable,
            start_code, lock_cycles, icode,
            late, guard, mon_early, mon_late, rail_low, rail_high} = inputs;

    assign outputs = {code, preset, pump_on, lock, cal_fail, searching,
                      monitor_flag, rail_low_seen, rail_high_seen,
                      select_even, select_odd, weight};

    ulutaps_control control (.*);

endmodule
