module bc_regs (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       enable,
    output logic       n16,
    output logic       band_force,
    output logic       trim_force,
    output logic       clk_force,
    output logic [6:0] band_preset,
    output logic [5:0] trim_preset,

    input  logic [6:0] band,
    input  logic [5:0] trim,
    input  logic [2:0] state,
    input  logic       lock,
    input  logic       lol_event,
    input  logic       cal_fail,
    input  logic       trim_fail
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] BAND   = 3'd1;
    localparam logic [2:0] TRIM   = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] LOLCNT = 3'd4;

    logic       lol;
    logic [7:0] lol_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable      <= 1'b0;
            n16         <= 1'b1;
            band_force  <= 1'b0;
            trim_force  <= 1'b0;
            clk_force   <= 1'b0;
            band_preset <= 7'd64;
            trim_preset <= 6'd32;
        end else if (reg_we) begin
            case (reg_addr)
                CTRL: begin
                    enable     <= reg_wdata[0];
                    n16        <= reg_wdata[1];
                    band_force <= reg_wdata[2];
                    trim_force <= reg_wdata[3];
                    clk_force  <= reg_wdata[4];
                end
                BAND:    band_preset <= reg_wdata[6:0];
                TRIM:    trim_preset <= reg_wdata[5:0];
                default: ;
            endcase
        end

    // lol is write-one-to-clear, and an event in the same cycle wins
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lol       <= 1'b0;
            lol_count <= '0;
        end else begin
            if (lol_event)
                lol <= 1'b1;
            else if (reg_we && reg_addr == STATUS && reg_wdata[4])
                lol <= 1'b0;

            if (lol_event)
                lol_count <= &lol_count ? lol_count : lol_count + 8'd1;
            else if (reg_we && reg_addr == LOLCNT)
                lol_count <= '0;
        end

    always_comb
        case (reg_addr)
            CTRL:    reg_rdata = {3'd0, clk_force, trim_force, band_force, n16, enable};
            BAND:    reg_rdata = {1'b0, band};
            TRIM:    reg_rdata = {2'd0, trim};
            STATUS:  reg_rdata = {1'b0, trim_fail, cal_fail, lol, lock, state};
            LOLCNT:  reg_rdata = lol_count;
            default: reg_rdata = '0;
        endcase

endmodule
