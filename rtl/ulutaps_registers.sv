// Host register block of the DLL on an 8-bit APB bus in the pclk domain.
module ulutaps_registers (
    input  logic       pclk,
    input  logic       presetn,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    output logic       enable,
    output logic       monitor_enable,
    output logic       restart_toggle,      // flips on each restart request
    output logic [3:0] start_code,
    output logic [7:0] lock_cycles,
    output logic [5:0] icode,

    // already synchronised to pclk
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       rail_low,
    input  logic       rail_high,
    input  logic       searching,
    input  logic       ref_lost,
    input  logic       updating,            // a written field has not reached lclk yet
    input  logic [3:0] code,
    input  logic [7:0] monitor_gray         // lclk count of monitor flags, Gray coded
);

    localparam logic [2:0] CONTROL       = 3'd0;
    localparam logic [2:0] START_CODE    = 3'd1;
    localparam logic [2:0] LOCK_CYCLES   = 3'd2;
    localparam logic [2:0] ICODE         = 3'd3;
    localparam logic [2:0] STATUS        = 3'd4;
    localparam logic [2:0] CODE          = 3'd5;
    localparam logic [2:0] MONITOR_COUNT = 3'd6;

    // BUS
    logic write_access, read_setup;

    assign pready       = 1'b1;
    assign write_access = psel & penable & pwrite;
    assign read_setup   = psel & ~penable & ~pwrite;

    // WRITABLE FIELDS
    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            enable         <= 1'b0;
            monitor_enable <= 1'b1;
            restart_toggle <= 1'b0;
            start_code     <= 4'd0;
            lock_cycles    <= 8'd64;
            icode          <= 6'd0;
        end else if (write_access) begin
            case (paddr)
                CONTROL: begin
                    enable         <= pwdata[0];
                    monitor_enable <= pwdata[2];
                    if (pwdata[1]) restart_toggle <= ~restart_toggle;
                end
                START_CODE:  start_code  <= pwdata[3:0];
                LOCK_CYCLES: lock_cycles <= pwdata;
                ICODE:       icode       <= pwdata[5:0];
                default: ;
            endcase
        end

    // LOSS OF LOCK
    // Sticky, and cleared by writing 1. A reference still missing or a lock
    // that falls in the same cycle wins over the clear.
    logic lock_last, loss_of_lock;

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            lock_last    <= 1'b0;
            loss_of_lock <= 1'b0;
        end else begin
            lock_last <= lock;
            if (ref_lost || (lock_last && !lock))
                loss_of_lock <= 1'b1;
            else if (write_access && paddr == STATUS && pwdata[1])
                loss_of_lock <= 1'b0;
        end

    // MONITOR COUNT
    // The flags counted in lclk since the last pclk edge are added each cycle,
    // saturating at 255. A read takes the count at its setup edge and restarts
    // it from the flags of that same cycle, so none is lost or counted twice.
    logic [7:0] monitor_binary, monitor_last, monitor_new, monitor_count;
    logic [8:0] monitor_sum;

    always_comb
        for (int i = 0; i < 8; i++)
            monitor_binary[i] = ^(monitor_gray >> i);

    assign monitor_new = monitor_binary - monitor_last;
    assign monitor_sum = {1'b0, monitor_count} + {1'b0, monitor_new};

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            monitor_last  <= 8'd0;
            monitor_count <= 8'd0;
        end else begin
            monitor_last <= monitor_binary;
            if (read_setup && paddr == MONITOR_COUNT) monitor_count <= monitor_new;
            else if (monitor_sum[8])                  monitor_count <= 8'hff;
            else                                      monitor_count <= monitor_sum[7:0];
        end

    // READ DATA
    logic [7:0] read_word;

    always_comb
        case (paddr)
            CONTROL:       read_word = {5'd0, monitor_enable, 1'b0, enable};
            START_CODE:    read_word = {4'd0, start_code};
            LOCK_CYCLES:   read_word = lock_cycles;
            ICODE:         read_word = {2'd0, icode};
            STATUS:        read_word = {updating, ref_lost, searching, rail_high, rail_low,
                                        cal_fail, loss_of_lock, lock};
            CODE:          read_word = {4'd0, code};
            MONITOR_COUNT: read_word = monitor_count;
            default:       read_word = 8'd0;
        endcase

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn)        prdata <= 8'd0;
        else if (read_setup) prdata <= read_word;

endmodule
