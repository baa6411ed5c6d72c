// Self-checking testbench of the host registers and the crossings of the DLL logic.
`timescale 1ps / 1ps

module ulutaps_logic_tb;

    // DUT PORTS
    logic       pclk = 1'b0, presetn = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [2:0] paddr = 3'd0;
    logic [7:0] pwdata = 8'd0;
    logic [7:0] prdata;
    logic       pready;
    logic       lclk = 1'b0, ref_lost = 1'b0, late;
    logic [3:0] guard = 4'b1100;
    logic       mon_early = 1'b0, mon_late = 1'b1, rail_low = 1'b0, rail_high = 1'b0;
    logic [3:0] code;
    logic       preset, pump_on, lock;
    logic [3:0] select_even, select_odd;
    logic [7:0] weight;

    ulutaps_logic dut (.*);

    localparam logic [2:0] CONTROL = 3'd0, START_CODE = 3'd1, LOCK_CYCLES = 3'd2, ICODE = 3'd3;
    localparam logic [2:0] STATUS = 3'd4, CODE = 3'd5, MONITOR_COUNT = 3'd6;
    localparam int LOCK = 0, LOSS_OF_LOCK = 1, CAL_FAIL = 2, RAIL_LOW = 3, RAIL_HIGH = 4;
    localparam int SEARCHING = 5, REF_LOST = 6, UPDATING = 7;

    // CLOCKS
    time pclk_half = 5000;
    time lclk_half = 1481;
    logic lclk_run = 1'b1;

    initial forever #(pclk_half) pclk = ~pclk;

    initial begin
        #700;
        forever begin
            #(lclk_half);
            if (lclk_run) lclk = ~lclk;
        end
    end

    // LINE
    // Codes below the target read early and the rest late, with the guard
    // passing, so the search holds the target code.
    integer target = 5;

    assign late = code >= target;

    // Hold a monitor flag on exactly `cycles` lclk samples
    task automatic flag_monitor(input integer cycles);
        @(negedge lclk) mon_late = 1'b0;
        repeat (cycles) @(negedge lclk);
        mon_late = 1'b1;
    endtask

    // BUS
    logic [7:0] read_data;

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
        @(posedge pclk);
        read_data = prdata;
        #1000;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic wait_status(input integer bit_index, input logic value, input integer limit);
        integer n;
        n = 0;
        apb_read(STATUS);
        while (read_data[bit_index] != value && n < limit) begin
            apb_read(STATUS);
            n = n + 1;
        end
    endtask

    // ICODE WORDS SEEN IN LCLK
    // Every word the interpolator decode receives must be one that was written.
    logic [63:0] written_icodes = 64'd1;
    integer      mixed_icodes = 0;

    always @(posedge lclk) begin
        #1;
        if (presetn && !written_icodes[dut.icode_l]) begin
            mixed_icodes = mixed_icodes + 1;
            $display("icode word %0d reached lclk at %0t ps, never written", dut.icode_l, $time);
        end
    end

    task automatic write_icode(input logic [5:0] value);
        written_icodes[value] = 1'b1;
        apb_write(ICODE, {2'd0, value});
    endtask

    // REPORTING
    integer failures = 0;

    task automatic report(input string name, input logic ok, input string detail);
        $display("case %-4s %s: %s", name, ok ? "PASS" : "FAIL", detail);
        if (!ok) failures = failures + 1;
    endtask

    // CASES
    logic       ok;
    logic [7:0] values [0:7];
    integer     count_a, count_b;

    initial begin
        #23700 presetn = 1'b0;
        #50000 presetn = 1'b1;
        repeat (4) @(posedge pclk);

        // (r1) reset values
        for (int address = 0; address < 8; address++) begin
            apb_read(address[2:0]);
            values[address] = read_data;
        end
        ok = values[CONTROL] == 8'h04 && values[START_CODE] == 8'd0 && values[LOCK_CYCLES] == 8'd64
             && values[ICODE] == 8'd0 && values[STATUS] == 8'h20 && values[CODE] == 8'd0
             && values[MONITOR_COUNT] == 8'd0 && values[7] == 8'd0 && pready;
        report("r1", ok, $sformatf("control %h, start_code %h, lock_cycles %h, icode %h, status %h, code %h, monitor_count %h, unused %h",
                                   values[0], values[1], values[2], values[3], values[4], values[5], values[6], values[7]));

        // (r2) writable fields read back their own bits only
        apb_write(START_CODE, 8'hff);
        apb_write(LOCK_CYCLES, 8'ha5);
        apb_write(ICODE, 8'hff);
        written_icodes[63] = 1'b1;
        apb_write(CONTROL, 8'hfa);
        apb_write(STATUS, 8'hfd);
        apb_write(CODE, 8'hff);
        for (int address = 0; address < 8; address++) begin
            apb_read(address[2:0]);
            values[address] = read_data;
        end
        ok = values[CONTROL] == 8'h00 && values[START_CODE] == 8'h0f && values[LOCK_CYCLES] == 8'ha5
             && values[ICODE] == 8'h3f && values[STATUS][4:0] == 5'd0 && values[MONITOR_COUNT] == 8'd0;
        report("r2", ok, $sformatf("after writing ones: control %h, start_code %h, lock_cycles %h, icode %h, status %h",
                                   values[0], values[1], values[2], values[3], values[4]));

        // (r3) a written field shows updating until lclk has taken it, and the
        // start code reaches the line while disabled
        apb_write(START_CODE, 8'd2);
        apb_read(STATUS);
        ok = read_data[UPDATING];
        repeat (10) @(posedge pclk);
        apb_read(STATUS);
        ok = ok && !read_data[UPDATING] && code == 4'd2 && preset && !pump_on;
        apb_read(CODE);
        ok = ok && read_data == 8'd2;
        report("r3", ok, $sformatf("updating seen, then clear; line code %0d, code register %0d (start code 2)",
                                   code, read_data));

        // (r4) enable: search from 2, hold 5, lock after lock_cycles
        apb_write(LOCK_CYCLES, 8'd8);
        apb_write(CONTROL, 8'h05);
        wait_status(LOCK, 1'b1, 200);
        ok = read_data[LOCK] && !read_data[SEARCHING] && !read_data[LOSS_OF_LOCK] && code == 4'd5 && pump_on;
        apb_read(CODE);
        ok = ok && read_data == 8'd5;
        report("r4", ok, $sformatf("enabled: line code %0d, code register %0d, pump_on %0b (expect 5, locked)",
                                   code, read_data, pump_on));

        // (r5) 20 monitor flags drop lock, set loss_of_lock and count 20
        flag_monitor(20);
        repeat (10) @(posedge pclk);
        apb_read(MONITOR_COUNT);
        count_a = read_data;
        apb_read(MONITOR_COUNT);
        count_b = read_data;
        apb_read(STATUS);
        ok = count_a == 20 && count_b == 0 && read_data[LOSS_OF_LOCK];
        report("r5", ok, $sformatf("20 flags in a row: monitor_count %0d, then %0d on a second read, loss_of_lock %0b",
                                   count_a, count_b, read_data[LOSS_OF_LOCK]));

        // (r6) loss_of_lock clears on writing 1 and stays clear once relocked
        wait_status(LOCK, 1'b1, 200);
        apb_write(STATUS, 8'h02);
        apb_read(STATUS);
        ok = read_data[LOCK] && !read_data[LOSS_OF_LOCK];
        report("r6", ok, $sformatf("relocked, loss_of_lock after writing 1: %0b", read_data[LOSS_OF_LOCK]));

        // (r7) more flags than the count holds saturate it at 255; flags are
        // split in two runs of 14 to keep lock, then one long run
        flag_monitor(14);
        repeat (2) @(negedge lclk);
        flag_monitor(300);
        repeat (10) @(posedge pclk);
        apb_read(MONITOR_COUNT);
        count_a = read_data;
        report("r7", count_a == 255, $sformatf("314 flags: monitor_count %0d (expect 255)", count_a));

        // (r8) reference lost with lclk stopped: status still reads, loss_of_lock sticks
        wait_status(LOCK, 1'b1, 200);
        apb_write(STATUS, 8'h02);
        @(negedge lclk) ref_lost = 1'b1;
        #500 lclk_run = 1'b0;
        repeat (4) @(posedge pclk);
        apb_read(STATUS);
        ok = read_data[REF_LOST] && read_data[LOSS_OF_LOCK] && !read_data[LOCK] && preset && !pump_on
             && code == 4'd2;
        apb_write(STATUS, 8'h02);
        apb_read(STATUS);
        ok = ok && read_data[LOSS_OF_LOCK];
        write_icode(6'd9);
        apb_read(STATUS);
        ok = ok && read_data[UPDATING];
        lclk_run = 1'b1;
        #3000 ref_lost = 1'b0;
        wait_status(LOCK, 1'b1, 200);
        ok = ok && read_data[LOCK] && read_data[LOSS_OF_LOCK] && !read_data[UPDATING] && dut.icode_l == 6'd9;
        apb_write(STATUS, 8'h02);
        apb_read(STATUS);
        ok = ok && !read_data[LOSS_OF_LOCK] && !read_data[REF_LOST];
        report("r8", ok, "ref_lost with lclk stopped: read as lost, loss_of_lock held against a clear, icode written meanwhile taken on return, relocked");

        // (r9) restart request searches again from the start code
        apb_write(CONTROL, 8'h07);
        wait_status(SEARCHING, 1'b1, 20);
        ok = read_data[SEARCHING];
        wait_status(LOCK, 1'b1, 200);
        ok = ok && read_data[LOCK] && code == 4'd5;
        report("r9", ok, "restart request searched again and relocked at 5");

        // (r10) back-to-back icode writes with a one-code step across a
        // sector boundary never show lclk a mix of bits
        for (int step = 0; step < 12; step++) begin
            write_icode(6'd31);
            write_icode(6'd32);
        end
        write_icode(6'd0);
        write_icode(6'd63);
        repeat (10) @(posedge pclk);
        ok = dut.icode_l == 6'd63 && mixed_icodes == 0;
        report("r10", ok, $sformatf("icode 31 and 32 back to back: %0d unwritten words reached lclk, last word %0d (expect 63)",
                                    mixed_icodes, dut.icode_l));

        // (r11) a rail flag while tracking shows in status; cal_fail on the second
        target = 16;
        apb_write(CONTROL, 8'h07);
        wait_status(CAL_FAIL, 1'b1, 200);
        ok = read_data[CAL_FAIL] && !read_data[SEARCHING] && preset;
        target = 5;
        apb_write(CONTROL, 8'h07);
        wait_status(LOCK, 1'b1, 200);
        @(negedge lclk) rail_high = 1'b1;
        @(negedge lclk) rail_high = 1'b0;
        repeat (4) @(posedge pclk);
        apb_read(STATUS);
        ok = ok && read_data[RAIL_HIGH] && !read_data[RAIL_LOW] && read_data[LOSS_OF_LOCK];
        report("r11", ok, "codes run out twice: cal_fail; a rail_high sample while locked: rail_high and loss_of_lock");

        // (r12) disable returns to the preset with the start code
        apb_write(CONTROL, 8'h04);
        repeat (6) @(posedge pclk);
        apb_read(STATUS);
        ok = read_data[SEARCHING] && !read_data[LOCK] && preset && !pump_on && code == 4'd2;
        report("r12", ok, $sformatf("disabled: searching %0b, preset %0b, code %0d", read_data[SEARCHING], preset, code));

        // (r13) pclk faster than lclk: icode still crosses whole
        pclk_half = 1100;
        lclk_half = 1563;
        repeat (4) @(posedge pclk);
        for (int step = 0; step < 12; step++) begin
            write_icode(6'd7);
            write_icode(6'd8);
        end
        write_icode(6'd40);
        repeat (40) @(posedge pclk);
        ok = dut.icode_l == 6'd40 && mixed_icodes == 0;
        report("r13", ok, $sformatf("pclk 455 MHz, lclk 320 MHz, icode 7 and 8 back to back: %0d unwritten words, last %0d",
                                    mixed_icodes, dut.icode_l));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "%0d cases failed", failures);
        $finish;
    end

    initial begin
        #(2.0e8);
        $display("case time FAIL: testbench timed out");
        $display("failures = %0d", failures + 1);
        $fatal(1, "timeout");
    end

endmodule
