// Multi-bit word passed between clock domains whole, behind a toggle handshake.
module ulutaps_word_sync #(
    parameter int               WIDTH      = 8,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_word,
    output logic             source_busy,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_word
);

    // SOURCE
    // The held word stays still from the request toggle until the
    // acknowledge returns, so the target never captures a word in motion.
    logic [WIDTH-1:0] held;
    logic             request, acknowledge, acknowledge_seen, idle;

    ulutaps_sync acknowledge_sync (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .in    (acknowledge),
        .out   (acknowledge_seen)
    );

    assign idle        = request == acknowledge_seen;
    assign source_busy = !idle || source_word != held;

    always_ff @(posedge source_clk or negedge source_rst_n)
        if (!source_rst_n) begin
            held    <= RESET_WORD;
            request <= 1'b0;
        end else if (idle && source_word != held) begin
            held    <= source_word;
            request <= ~request;
        end

    // TARGET
    logic request_seen;

    ulutaps_sync request_sync (
        .clk   (target_clk),
        .rst_n (target_rst_n),
        .in    (request),
        .out   (request_seen)
    );

    always_ff @(posedge target_clk or negedge target_rst_n)
        if (!target_rst_n) begin
            target_word <= RESET_WORD;
            acknowledge <= 1'b0;
        end else if (request_seen != acknowledge) begin
            target_word <= held;
            acknowledge <= request_seen;
        end

endmodule
