module bc_reset_sync (
    input  logic clk,
    input  logic rst_n_in,
    output logic rst_n
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge rst_n_in)
        if (!rst_n_in) stages <= 2'b00;
        else           stages <= {stages[0], 1'b1};

    assign rst_n = stages[1];

endmodule
