// ulutaps_logic behind one input and one output vector for ngspice d_cosim.
module ulutaps_logic_cosim (
    input  logic [26:0] inputs,
    output logic [31:0] outputs
);

    logic       pclk, presetn, psel, penable, pwrite;
    logic [2:0] paddr;
    logic [7:0] pwdata;
    logic [7:0] prdata;
    logic       pready;
    logic       lclk, ref_lost, late;
    logic [3:0] guard;
    logic       mon_early, mon_late, rail_low, rail_high;
    logic [3:0] code;
    logic       preset, pump_on, lock;
    logic [3:0] select_even, select_odd;
    logic [7:0] weight;

    // d_cosim connects its first node to the most significant bit
    assign {pclk, presetn, psel, penable, pwrite, paddr, pwdata,
            lclk, ref_lost, late, guard, mon_early, mon_late, rail_low, rail_high} = inputs;

    assign outputs = {prdata, pready, code, preset, pump_on, lock,
                      select_even, select_odd, weight};

    ulutaps_logic logic_top (.*);

endmodule
