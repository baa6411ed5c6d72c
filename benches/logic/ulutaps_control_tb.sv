// Self-checking testbench of the code search, tracking and interpolator decode against a behavioural line.
`timescale 1ps / 1fs

module ulutaps_control_tb;

    // DUT PORTS
    logic       lclk = 1'b0;
    logic       rst_n;
    logic       ref_lost = 1'b0;
    logic       enable = 1'b0;
    logic       restart = 1'b0;
    logic       monitor_enable = 1'b1;
    logic [3:0] start_code = 4'd0;
    logic [7:0] lock_cycles = 8'd64;
    logic [5:0] icode = 6'd0;
    logic       late = 1'b0;
    logic [3:0] guard = 4'd0;
    logic       mon_early = 1'b0;
    logic       mon_late = 1'b1;
    logic       rail_low = 1'b0;
    logic       rail_high = 1'b0;

    logic [3:0] code;
    logic       preset, pump_on, lock, cal_fail, searching;
    logic       monitor_flag, rail_low_seen, rail_high_seen;
    logic [3:0] select_even, select_odd;
    logic [7:0] weight;

    ulutaps_control dut (.*);

    // LINE MODEL
    real    period = 250.0;          // reference period T
    real    d0 = 165.0;              // line delay at code 0
    real    settle_cycles = 1.75;    // line settling after a code change, in lclk cycles
    realtime code_changed = 0;
    real    track_error = 0.0;       // tracked delay error, fraction of T
    real    monitor_window = 10.0;
    integer tie_code = -1;           // code at which `late` follows tie_pattern
    logic [3:0] tie_pattern = 4'b0000;
    integer tie_index = 0;
    logic   clock_run = 1'b0;

    function automatic real line_delay(input integer c);
        return d0 * 45.0 / (45.0 - 2.0 * c);
    endfunction

    function automatic real wrap(input real t);
        return t - period * $floor(t / period);
    endfunction

    function automatic logic tap_high(input integer k, input real d);
        return wrap(k * d / 8.0) > period / 2.0;
    endfunction

    function automatic logic [3:0] guard_of(input real d);
        return {tap_high(6, d), tap_high(5, d), tap_high(3, d), tap_high(2, d)};
    endfunction

    function automatic logic reads_late(input real d);
        return wrap(d) < period / 2.0;
    endfunction

    always @(code) code_changed = $realtime;

    // While the line settles every sample reads the wrong way, so a search
    // that samples too early fails
    task automatic sample_line;
        real d, error;
        d = pump_on ? period * (1.0 + track_error) : line_delay(code);
        late  = reads_late(d);
        guard = guard_of(d);
        if (!pump_on && code == tie_code) late = tie_pattern[tie_index % 4];
        if ($realtime - code_changed < settle_cycles * 8.0 * period) begin
            late  = ~late;
            guard = ~guard;
        end
        error = wrap(d + period / 2.0) - period / 2.0;
        mon_early = error < -monitor_window;
        mon_late  = error < monitor_window;
    endtask

    // lclk is the reference divided by 8, and the samplers run on every reference edge
    initial forever begin
        #(4.0 * period);
        if (clock_run) lclk = ~lclk;
    end

    always @(posedge lclk) begin
        tie_index = tie_index + 1;
        #(period / 2.0) sample_line();
        repeat (7) #(period) sample_line();
    end

    // OBSERVERS
    integer cycle = 0;
    integer restarts = 0;
    integer max_code = 0;
    integer pump_cycle = -1;
    integer stop_code = -1;
    integer lock_cycle = -1;
    integer flag_pulses = 0;
    integer pump_seen = 0;
    integer code_change_cycle = 0;
    integer step_length = -1;
    integer step_length_bad = 0;
    logic   stepped = 1'b0;
    integer lock_drops = 0;
    logic [3:0] last_code = 4'd0;
    logic   last_pump = 1'b0, last_lock = 1'b0;

    always @(posedge lclk) begin
        #1;
        cycle = cycle + 1;
        if (code != last_code) begin
            if (code < last_code && searching && rst_n && enable) restarts = restarts + 1;
            if (code == last_code + 4'd1 && stepped) begin
                if (step_length < 0) step_length = cycle - code_change_cycle;
                else if (cycle - code_change_cycle != step_length) step_length_bad = step_length_bad + 1;
            end
            stepped = code == last_code + 4'd1;
            code_change_cycle = cycle;
        end
        if (code > max_code) max_code = code;
        if (pump_on && !last_pump) begin
            pump_cycle = cycle;
            stop_code = code;
            pump_seen = pump_seen + 1;
        end
        if (lock && !last_lock) lock_cycle = cycle;
        if (!lock && last_lock) lock_drops = lock_drops + 1;
        if (monitor_flag) flag_pulses = flag_pulses + 1;
        last_code = code;
        last_pump = pump_on;
        last_lock = lock;
    end

    // Outputs must be known at every edge once reset has been asserted.
    // Icarus 13 gets $isunknown wrong on a concatenation of three or more
    // operands, so the outputs are gathered into one vector first.
    logic [27:0] all_outputs;
    integer unknown_edges = 0;
    logic   reset_seen = 1'b0;

    assign all_outputs = {code, preset, pump_on, lock, cal_fail, searching, monitor_flag,
                          rail_low_seen, rail_high_seen, select_even, select_odd, weight};

    always @(posedge lclk) begin
        #1;
        if (reset_seen && $isunknown(all_outputs))
            unknown_edges = unknown_edges + 1;
    end

    task automatic clear_observers;
        restarts = 0;
        max_code = 0;
        pump_cycle = -1;
        stop_code = -1;
        lock_cycle = -1;
        flag_pulses = 0;
        pump_seen = 0;
        step_length = -1;
        step_length_bad = 0;
        stepped = 1'b0;
        lock_drops = 0;
        code_change_cycle = cycle;
        last_code = code;
        last_pump = pump_on;
        last_lock = lock;
    endtask

    // REPORTING
    integer failures = 0;

    task automatic report(input string name, input logic ok, input string detail);
        $display("case %-4s %s: %s", name, ok ? "PASS" : "FAIL", detail);
        if (!ok) failures = failures + 1;
    endtask

    // CASE HELPERS
    task automatic start(input real t_ps, input real d0_ps, input logic [3:0] first_code,
                         input logic [7:0] count);
        clock_run = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        restart = 1'b0;
        ref_lost = 1'b0;
        rail_low = 1'b0;
        rail_high = 1'b0;
        monitor_enable = 1'b1;
        track_error = 0.0;
        tie_code = -1;
        period = t_ps;
        d0 = d0_ps;
        start_code = first_code;
        lock_cycles = count;
        #(20.0 * period);
        clock_run = 1'b1;
        repeat (4) @(negedge lclk);
        rst_n = 1'b1;
        repeat (4) @(negedge lclk);
        clear_observers();
        enable = 1'b1;
    endtask

    task automatic wait_settled(input integer limit);
        integer n;
        n = 0;
        while (!lock && !cal_fail && n < limit) begin
            @(posedge lclk);
            n = n + 1;
        end
        repeat (4) @(posedge lclk);
    endtask

    // Hold a tracked delay error for exactly `cycles` synchroniser captures
    task automatic hold_error(input real error, input integer cycles);
        @(negedge lclk) track_error = error;
        repeat (cycles) @(negedge lclk);
        track_error = 0.0;
    endtask

    task automatic pulse_rail(input logic low_side, input integer cycles);
        @(negedge lclk);
        if (low_side) rail_low = 1'b1;
        else          rail_high = 1'b1;
        repeat (cycles) @(negedge lclk);
        rail_low = 1'b0;
        rail_high = 1'b0;
    endtask

    // CASES
    logic       ok;
    logic [3:0] held;
    integer     lock_delay;
    integer     decode_errors, boundary_errors, sector_errors;
    logic [3:0] prev_even, prev_odd;
    integer     guard_errors;
    logic       unknown_stopped, unknown_running;

    initial begin
        $timeformat(-9, 1, " ns", 8);

        // reset: power-on reset with lclk stopped, then running
        start_code = 4'd6;
        #1 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        unknown_stopped = $isunknown(all_outputs);
        ok = code == 4'd6 && preset && !pump_on && !lock && !cal_fail && searching
             && !monitor_flag && !rail_low_seen && !rail_high_seen;
        clock_run = 1'b1;
        repeat (4) @(posedge lclk);
        #1;
        unknown_running = $isunknown(all_outputs);
        ok = ok && !unknown_stopped && !unknown_running && code == 4'd6 && preset && !pump_on && searching;
        report("rst", ok, $sformatf("rst_n low: unknown outputs %0b with lclk stopped, %0b with lclk running; code %0d (start code 6), preset %0b, pump_on %0b, searching %0b",
                                    unknown_stopped, unknown_running, code, preset, pump_on, searching));

        // model: guard passes only for a line of 0.8T to 1.33T, checked to 6T
        guard_errors = 0;
        period = 250.0;
        for (int i = 10; i <= 600; i++) begin
            real d, ratio;
            ratio = i / 100.0;
            d = ratio * period;
            if (ratio > 0.795 && ratio < 0.805) continue;
            if (ratio > 1.328 && ratio < 1.338) continue;
            if ((guard_of(d) == 4'b1100) != (ratio > 0.8 && ratio < 4.0 / 3.0))
                guard_errors = guard_errors + 1;
        end
        report("mdl", guard_errors == 0,
               $sformatf("guard band of the line model 0.8T to 1.33T over 0.1T to 6T, %0d mismatches",
                         guard_errors));

        // (a) normal start from code 0, lock code in the middle
        start(250.0, 165.0, 4'd0, 8'd64);
        wait_settled(2000);
        lock_delay = lock_cycle - pump_cycle;
        ok = lock && !cal_fail && stop_code == 8 && pump_seen == 1 && restarts == 0
             && step_length == 7 && step_length_bad == 0
             && lock_delay == 64 && !preset && pump_on && !searching;
        report("a", ok, $sformatf("stop code %0d (expect 8, D = 1.02T), step %0d cycles, lock %0d cycles after pump_on with lock_cycles 64, restarts %0d",
                                  stop_code, step_length, lock_delay, restarts));

        // (b) alias from below: code 0 is 0.41T and reads late
        start(250.0, 102.5, 4'd0, 8'd8);
        wait_settled(2000);
        ok = lock && !cal_fail && stop_code == 14 && pump_seen == 1 && restarts == 0;
        report("b", ok, $sformatf("codes 0 to 4 read late with no early seen, stop code %0d (expect 14, D = 1.09T), restarts %0d",
                                  stop_code, restarts));

        // (c) start code above target, codes run out, restart from 0
        start(250.0, 165.0, 4'd10, 8'd8);
        wait_settled(2000);
        ok = lock && !cal_fail && max_code == 15 && restarts == 1 && stop_code == 8 && pump_seen == 1;
        report("c", ok, $sformatf("start 10 (1.19T, late), walked to %0d, restarts %0d, stop code %0d (expect 8), lock %0d",
                                  max_code, restarts, stop_code, lock));

        // (c2) start code above target, guard fails at 2.25T, restart from 0
        start(250.0, 187.5, 4'd12, 8'd8);
        wait_settled(2000);
        ok = lock && !cal_fail && max_code == 15 && restarts == 1 && stop_code == 6 && pump_seen == 1;
        report("c2", ok, $sformatf("start 12 (1.61T, early), guard fails at code 15 (2.25T), restarts %0d, stop code %0d (expect 6), lock %0d",
                                   restarts, stop_code, lock));

        // (d) early then late at 2T: guard fails, twice
        start(250.0, 400.0, 4'd0, 8'd8);
        wait_settled(2000);
        ok = cal_fail && !lock && preset && !pump_on && pump_seen == 0 && restarts == 1 && max_code == 5;
        report("d", ok, $sformatf("line 1.6T to 4.8T, candidate code %0d at 2.06T, pump_on seen %0d, restarts %0d, cal_fail %0b",
                                  max_code, pump_seen, restarts, cal_fail));

        // (d3) early then late at 3T
        start(250.0, 640.0, 4'd0, 8'd8);
        wait_settled(2000);
        ok = cal_fail && !lock && preset && !pump_on && pump_seen == 0 && restarts == 1 && max_code == 4;
        report("d3", ok, $sformatf("line 2.56T to 7.7T, candidate code %0d at 3.11T, pump_on seen %0d, restarts %0d, cal_fail %0b",
                                   max_code, pump_seen, restarts, cal_fail));

        // (e) 2.0 GHz: the line never reaches T, codes run out twice
        start(500.0, 152.0, 4'd0, 8'd8);
        wait_settled(2000);
        ok = cal_fail && !lock && preset && !pump_on && pump_seen == 0 && restarts == 1 && max_code == 15;
        report("e", ok, $sformatf("T 500 ps, line 0.30T to 0.91T, max code %0d, restarts %0d, pump_on seen %0d, cal_fail %0b",
                                  max_code, restarts, pump_seen, cal_fail));

        // (f) 5.0 GHz: code 0 already past T, stop candidate at 2T
        start(200.0, 227.0, 4'd0, 8'd8);
        wait_settled(2000);
        ok = cal_fail && !lock && preset && !pump_on && pump_seen == 0 && restarts == 1 && max_code == 10;
        report("f", ok, $sformatf("T 200 ps, line 1.14T to 3.4T, candidate code %0d at 2.04T, restarts %0d, pump_on seen %0d, cal_fail %0b",
                                  max_code, restarts, pump_seen, cal_fail));

        // (g) reference lost while locked: lclk stops, logic presets at once
        start(250.0, 165.0, 4'd3, 8'd8);
        wait_settled(2000);
        held = code;
        @(negedge lclk);
        ref_lost = 1'b1;
        clock_run = 1'b0;
        #1;
        ok = lock == 1'b0 && preset && !pump_on && searching && code == 4'd3;
        #(20000.0);
        ok = ok && !lock && preset && !pump_on && searching && code == 4'd3;
        ref_lost = 1'b0;
        clock_run = 1'b1;
        clear_observers();
        wait_settled(2000);
        ok = ok && held == 8 && lock && stop_code == 8 && !cal_fail;
        report("g", ok, $sformatf("locked at %0d, ref_lost gave preset and code %0d with lclk stopped, relocked at %0d",
                                  held, 3, stop_code));

        // (h) 15 monitor flags keep lock, 16 drop it; the code holds
        start(250.0, 165.0, 4'd0, 8'd8);
        wait_settled(2000);
        held = code;
        clear_observers();
        hold_error(0.1, 15);
        repeat (6) @(posedge lclk);
        ok = lock && lock_drops == 0 && code == held && flag_pulses == 15;
        report("h15", ok, $sformatf("15 flags at +0.1T: lock %0b, drops %0d, flag pulses %0d, code %0d",
                                    lock, lock_drops, flag_pulses, code));
        clear_observers();
        hold_error(0.1, 16);
        repeat (4) @(posedge lclk);
        ok = !lock && lock_drops == 1 && pump_on && !searching && code == held && flag_pulses == 16;
        wait_settled(200);
        ok = ok && lock && code == held && pump_seen == 0 && restarts == 0;
        report("h16", ok, $sformatf("16 flags at +0.1T: lock dropped %0d, pump_on kept, relocked %0b, flag pulses %0d, code %0d",
                                    lock_drops, lock, flag_pulses, code));

        // (h2) monitor disabled: flags neither counted nor dropping lock
        monitor_enable = 1'b0;
        repeat (4) @(posedge lclk);
        clear_observers();
        hold_error(0.1, 20);
        repeat (4) @(posedge lclk);
        ok = lock && lock_drops == 0 && flag_pulses == 0 && code == held;
        report("h2", ok, $sformatf("monitor_enable 0, 20 cycles at +0.1T: lock %0b, flag pulses %0d",
                                   lock, flag_pulses));
        monitor_enable = 1'b1;

        // (i) rail flags while locked restart the search from code 0, where the
        // alias below T/2 must again be stepped over; lock clears the failure
        start(250.0, 102.5, 4'd5, 8'd8);
        wait_settled(2000);
        held = code;
        clear_observers();
        pulse_rail(1'b0, 1);
        repeat (4) @(posedge lclk);
        ok = !lock && preset && !pump_on && searching && code == 0 && rail_high_seen && !rail_low_seen;
        wait_settled(2000);
        ok = ok && lock && !cal_fail && stop_code == held && restarts == 1;
        pulse_rail(1'b1, 1);
        repeat (4) @(posedge lclk);
        ok = ok && !lock && preset && code == 0 && rail_low_seen;
        wait_settled(2000);
        ok = ok && lock && !cal_fail && stop_code == held && restarts == 2;
        report("i", ok, $sformatf("start 5, locked at %0d; rail_high then rail_low: searched from 0 twice, relocked at %0d, restarts %0d, cal_fail %0b",
                                  held, stop_code, restarts, cal_fail));

        // (k) one failing guard sample is ridden out, two in a row restart
        start(250.0, 165.0, 4'd0, 8'd8);
        wait_settled(2000);
        held = code;
        clear_observers();
        hold_error(0.45, 1);
        repeat (6) @(posedge lclk);
        ok = lock && pump_on && code == held && restarts == 0;
        hold_error(0.45, 2);
        repeat (4) @(posedge lclk);
        ok = ok && !lock && preset && searching && code == 0;
        wait_settled(2000);
        ok = ok && lock && stop_code == held && restarts == 1 && !cal_fail;
        report("k", ok, $sformatf("guard failing at 1.45T: one sample kept lock, two restarted, relocked at %0d",
                                  stop_code));

        // (l) second failure while tracking gives cal_fail; restart and enable clear it
        start(250.0, 165.0, 4'd0, 8'd200);
        wait (pump_on);
        repeat (4) @(posedge lclk);
        pulse_rail(1'b0, 1);
        wait (!pump_on);
        wait (pump_on);
        repeat (4) @(posedge lclk);
        pulse_rail(1'b0, 1);
        repeat (4) @(posedge lclk);
        ok = cal_fail && preset && !pump_on && !lock && !searching && pump_seen == 2;
        repeat (50) @(posedge lclk);
        ok = ok && cal_fail && preset && !pump_on;
        @(negedge lclk) restart = 1'b1;
        repeat (2) @(negedge lclk);
        restart = 1'b0;
        repeat (4) @(posedge lclk);
        ok = ok && !cal_fail && searching && preset;
        wait_settled(2000);
        ok = ok && lock && stop_code == 8;
        report("l", ok, $sformatf("two rail flags before lock: cal_fail held 50 cycles; restart pulse relocked at %0d",
                                  stop_code));

        // (l2) enable toggle clears cal_fail
        start(500.0, 152.0, 4'd0, 8'd8);
        wait_settled(2000);
        ok = cal_fail;
        @(negedge lclk) enable = 1'b0;
        repeat (4) @(posedge lclk);
        ok = ok && !cal_fail && preset && searching && code == 0;
        enable = 1'b1;
        repeat (40) @(posedge lclk);
        ok = ok && !cal_fail && code != 0;
        report("l2", ok, "cal_fail at 2.0 GHz cleared by enable low, search running again after enable");

        // (m) lock_cycles 0 counts as 1
        start(250.0, 165.0, 4'd0, 8'd0);
        wait_settled(2000);
        lock_delay = lock_cycle - pump_cycle;
        ok = lock && stop_code == 8 && lock_delay == 1;
        report("m", ok, $sformatf("lock_cycles 0: lock %0d cycles after pump_on", lock_delay));

        // (n) a tie of two late samples stops, one of four steps on
        start(250.0, 165.0, 4'd0, 8'd8);
        tie_code = 8;
        tie_pattern = 4'b0101;
        wait_settled(2000);
        ok = lock && stop_code == 8;
        report("n2", ok, $sformatf("two late of four at code 8: stop code %0d (expect 8)", stop_code));
        start(250.0, 165.0, 4'd0, 8'd8);
        tie_code = 8;
        tie_pattern = 4'b0001;
        wait_settled(2000);
        ok = lock && stop_code == 9;
        report("n1", ok, $sformatf("one late of four at code 8: stop code %0d (expect 9, D = 1.10T)", stop_code));

        // (j) interpolator decode for all 64 codes
        decode_errors = 0;
        boundary_errors = 0;
        sector_errors = 0;
        for (int c = 0; c <= 64; c++) begin
            integer s, w, even_phase, odd_phase, odd_units, even_units;
            @(negedge lclk) icode = c[5:0];
            repeat (2) @(negedge lclk);
            s = (c % 64) / 8;
            w = c % 8;
            odd_units = $countones(weight);
            even_units = 8 - odd_units;
            even_phase = -1;
            odd_phase = -1;
            for (int k = 0; k < 4; k++) begin
                if (select_even[k]) even_phase = 2 * k;
                if (select_odd[k]) odd_phase = 2 * k + 1;
            end
            if ($countones(select_even) != 1 || $countones(select_odd) != 1
                || weight != (8'hff >> (8 - odd_units)))
                decode_errors = decode_errors + 1;
            else if (s % 2 == 0 && !(even_phase == s && odd_phase == s + 1 && odd_units == w))
                decode_errors = decode_errors + 1;
            else if (s % 2 == 1 && !(odd_phase == s && even_phase == (s + 1) % 8 && even_units == w))
                decode_errors = decode_errors + 1;
            if (c > 0 && w == 0) begin
                if (select_even != prev_even && even_units != 0) boundary_errors = boundary_errors + 1;
                if (select_odd != prev_odd && odd_units != 0) boundary_errors = boundary_errors + 1;
            end
            if (c > 0 && w != 0 && (select_even != prev_even || select_odd != prev_odd))
                sector_errors = sector_errors + 1;
            prev_even = select_even;
            prev_odd = select_odd;
        end
        report("j", decode_errors == 0 && boundary_errors == 0 && sector_errors == 0,
               $sformatf("64 codes and the wrap to 0: %0d decode errors, %0d boundary moves with weight, %0d select moves inside a sector",
                         decode_errors, boundary_errors, sector_errors));

        report("x", unknown_edges == 0, $sformatf("unknown outputs at %0d lclk edges after the first reset",
                                                  unknown_edges));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "%0d cases failed", failures);
        $finish;
    end

    initial begin
        #(3.0e8);
        $display("case time FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $fatal(1, "timeout");
    end

endmodule
