module bc_ctrl (
    input  logic ref_clk
);
    logic held
endmodule
