module bc_sar #(
    parameter int WIDTH = 7
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             decide,
    input  logic             clear_bit,
    output logic [WIDTH-1:0] code,
    output logic             active,
    output logic             next,
    output logic             done,
    output logic             fail
);

    localparam logic [WIDTH-1:0] MIDDLE = 1 << (WIDTH - 1);

    logic [$clog2(WIDTH)-1:0] bit_index;
    logic                     verify;
    logic [WIDTH-1:0]         decided;

    always_comb begin
        decided = code;
        if (clear_bit) decided[bit_index] = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code      <= MIDDLE;
            bit_index <= WIDTH - 1;
            active    <= 1'b0;
            verify    <= 1'b0;
            next      <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            next <= 1'b0;
            done <= 1'b0;

            if (start) begin
                code      <= MIDDLE;
                bit_index <= WIDTH - 1;
                active    <= 1'b1;
                verify    <= 1'b0;
                fail      <= 1'b0;
                next      <= 1'b1;
            end else if (active && decide) begin
                if (verify) begin
                    active <= 1'b0;
                    done   <= 1'b1;
                    fail   <= clear_bit;
                end else if (bit_index != 0) begin
                    code      <= decided | (MIDDLE >> (WIDTH - bit_index));
                    bit_index <= bit_index - 1'b1;
                    next      <= 1'b1;
                end else if (decided == '0) begin
                    // code 0 was never tried, so it is measured before the search ends
                    code   <= decided;
                    verify <= 1'b1;
                    next   <= 1'b1;
                end else begin
                    code   <= decided;
                    active <= 1'b0;
                    done   <= 1'b1;
                    fail   <= &decided;
                end
            end
        end

endmodule
