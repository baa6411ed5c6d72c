// Reset test of the whole DLL logic: no output may be unknown from reset onwards.
`timescale 1ps / 1ps

module ulutaps_logic_reset_tb;

    // DUT PORTS
    // No initial values, so the design starts unknown and only its resets
    // can clear it.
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

    ulutaps_logic dut (.*);

    // CLOCKS
    // Unrelated periods: pclk 100 MHz, lclk 337.6 MHz (a 2.70 GHz reference)
    localparam time PCLK_HALF = 5000;
    localparam time LCLK_HALF = 1481;

    logic lclk_run;

    initial begin
        pclk = 1'b0;
        forever #(PCLK_HALF) pclk = ~pclk;
    end

    initial begin
        lclk = 1'b0;
        lclk_run = 1'b1;
        #1300;
        forever begin
            #(LCLK_HALF);
            if (lclk_run) lclk = ~lclk;
        end
    end

    // SAMPLERS
    // A fixed-seed LFSR drives the sampler outputs, so the sequencer walks
    // through search, tracking, rail and guard failures.
    logic [15:0] lfsr;

    always @(negedge lclk) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        late      = lfsr[0];
        guard     = lfsr[4] ? 4'b1100 : lfsr[8:5];
        mon_early = lfsr[9] & lfsr[10];
        mon_late  = lfsr[11] | lfsr[12];
        rail_low  = lfsr[13] & lfsr[14] & lfsr[15] & lfsr[1];
        rail_high = lfsr[13] & lfsr[14] & lfsr[15] & ~lfsr[1];
    end

    // CHECKS
    logic [31:0] all_outputs;
    logic        checking = 1'b0;
    integer      unknowns = 0;
    integer      pclk_edges = 0;
    integer      lclk_edges = 0;

    assign all_outputs = {prdata, pready, code, preset, pump_on, lock,
                          select_even, select_odd, weight};

    task automatic check(input string clock);
        string names;
        if (!$isunknown(all_outputs)) return;
        unknowns = unknowns + 1;
        if (unknowns > 5) return;
        names = "";
        if ($isunknown(prdata))      names = {names, " prdata"};
        if ($isunknown(pready))      names = {names, " pready"};
        if ($isunknown(code))        names = {names, " code"};
        if ($isunknown(preset))      names = {names, " preset"};
        if ($isunknown(pump_on))     names = {names, " pump_on"};
        if ($isunknown(lock))        names = {names, " lock"};
        if ($isunknown(select_even)) names = {names, " select_even"};
        if ($isunknown(select_odd))  names = {names, " select_odd"};
        if ($isunknown(weight))      names = {names, " weight"};
        $display("unknown after a %s edge at %0t ps:%s", clock, $time, names);
    endtask

    always @(pclk) if (checking) begin
        #1;
        pclk_edges = pclk_edges + 1;
        check("pclk");
    end

    always @(lclk) if (checking) begin
        #1;
        lclk_edges = lclk_edges + 1;
        check("lclk");
    end

    // BUS
    task automatic apb_write(input logic [2:0] address, input logic [7:0] data);
        @(posedge pclk) #1000;
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(posedge pclk) #1000;
        penable = 1'b1;
        @(posedge pclk) #1000;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic apb_read(input logic [2:0] address);
        @(posedge pclk) #1000;
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(posedge pclk) #1000;
        penable = 1'b1;
        @(posedge pclk) #1000;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic read_all;
        for (int address = 0; address < 8; address++)
            apb_read(address[2:0]);
    endtask

    // SEQUENCE
    initial begin
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = 3'd0;
        pwdata = 8'd0;
        ref_lost = 1'b0;
        lfsr = 16'hace1;

        // power-up reset, asserted and released away from both clocks' edges
        #23700;
        presetn = 1'b0;
        checking = 1'b1;
        #1;
        check("reset");
        #227600;
        presetn = 1'b1;

        // host start-up and a run of the sequencer
        repeat (3) @(posedge pclk);
        read_all();
        apb_write(3'd1, 8'd3);
        apb_write(3'd2, 8'd8);
        apb_write(3'd3, 8'd21);
        apb_write(3'd0, 8'b101);
        repeat (100) @(posedge pclk);
        read_all();

        // reference lost with lclk stopped, then back
        @(negedge lclk) ref_lost = 1'b1;
        #1000 lclk_run = 1'b0;
        repeat (10) @(posedge pclk);
        apb_write(3'd3, 8'd22);
        read_all();
        lclk_run = 1'b1;
        #7000 ref_lost = 1'b0;
        repeat (20) @(posedge pclk);

        // restart, icode steps, clearing loss_of_lock
        apb_write(3'd0, 8'b111);
        for (int step = 0; step < 8; step++)
            apb_write(3'd3, 8'(31 + step));
        apb_write(3'd4, 8'b10);
        repeat (50) @(posedge pclk);
        read_all();

        // reset again while both clocks run
        #3333 presetn = 1'b0;
        repeat (10) @(posedge pclk);
        #4567 presetn = 1'b1;
        repeat (20) @(posedge pclk);
        read_all();
        apb_write(3'd0, 8'b001);
        repeat (200) @(posedge pclk);
        read_all();

        checking = 1'b0;
        $display("checked %0d pclk and %0d lclk edges from reset", pclk_edges, lclk_edges);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
