module bc_trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       early,
    output logic [5:0] code,
    output logic       done,
    output logic       fail
);

    localparam int WAIT  = 32;
    localparam int COUNT = 32;

    logic [5:0] cycles;
    logic [5:0] earlies;
    logic [5:0] earlies_next;
    logic       counting;
    logic       active;
    logic       decide;
    logic       is_early;

    assign earlies_next = earlies + {5'd0, early};
    assign decide       = active && counting && cycles == COUNT - 1;

    // an early injected edge means a late natural edge, so the trim delay is too long
    assign is_early = earlies_next > COUNT / 2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {cycles, earlies, counting} <= '0;
        end else if (start || decide || !active) begin
            {cycles, earlies, counting} <= '0;
        end else if (!counting) begin
            cycles   <= cycles == WAIT - 1 ? 6'd0 : cycles + 6'd1;
            counting <= cycles == WAIT - 1;
        end else begin
            cycles  <= cycles + 6'd1;
            earlies <= earlies_next;
        end

    bc_sar #(.WIDTH(6)) sar (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .decide    (decide),
        .clear_bit (is_early),
        .code      (code),
        .active    (active),
        .next      (),
        .done      (done),
        .fail      (fail)
    );

endmodule
