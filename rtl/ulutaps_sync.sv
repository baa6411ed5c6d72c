// Two-flop synchroniser for independent single-bit signals.
module ulutaps_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] meta;

`ifndef ULUTAPS_METASTABILITY
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            out  <= '0;
        end else begin
            meta <= in;
            out  <= meta;
        end
`else
    // SIMULATION MODEL
    // A bit that moved in the last eighth of a clock period before the edge
    // is taken with its old or new value at random, so logic that relies on
    // several bits crossing on the same edge fails in simulation.
    realtime          moved_at [WIDTH];
    realtime          last_edge = 0.0;
    realtime          period = 0.0;
    logic [WIDTH-1:0] in_last, in_before;

    always @(in)
        for (int i = 0; i < WIDTH; i++)
            if (in[i] !== in_last[i]) begin
                in_before[i] = in_last[i];
                in_last[i]   = in[i];
                moved_at[i]  = $realtime;
            end

    always @(posedge clk) begin
        period    = $realtime - last_edge;
        last_edge = $realtime;
    end

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            out  <= '0;
        end else begin
            for (int i = 0; i < WIDTH; i++)
                if ($realtime - moved_at[i] < period / 8.0 && $urandom % 2 == 1)
                    meta[i] <= in_before[i];
                else
                    meta[i] <= in[i];
            out <= meta;
        end
`endif

endmodule
