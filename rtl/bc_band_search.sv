module bc_band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sample,
    input  logic       err_up,
    input  logic       err_dn,
    output logic [6:0] code,
    output logic       next,
    output logic       done,
    output logic       fail
);

    localparam int SAMPLES = 16;

    logic [4:0] samples;
    logic [4:0] ups;
    logic [4:0] dns;
    logic [4:0] ups_next;
    logic [4:0] dns_next;
    logic       active;
    logic       decide;
    logic       slow;

    assign ups_next = ups + {4'd0, err_up};
    assign dns_next = dns + {4'd0, err_dn};
    assign decide   = sample && samples == SAMPLES - 1;

    // a tie keeps the bit, so the search ends on the fast side
    assign slow = ups_next > dns_next;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {samples, ups, dns} <= '0;
        end else if (start || decide) begin
            {samples, ups, dns} <= '0;
        end else if (active && sample) begin
            samples <= samples + 5'd1;
            ups     <= ups_next;
            dns     <= dns_next;
        end

    bc_sar #(.WIDTH(7)) sar (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .decide    (decide),
        .clear_bit (slow),
        .code      (code),
        .active    (active),
        .next      (next),
        .done      (done),
        .fail      (fail)
    );

endmodule
