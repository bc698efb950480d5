module bc_lock_det (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,
    input  logic sample,
    input  logic sign_enable,
    input  logic err_up,
    input  logic err_dn,
    input  logic vctrl_high,
    input  logic vctrl_low,
    output logic lock,
    output logic lost,
    output logic slow,
    output logic fast,
    output logic range_high,
    output logic range_low,
    output logic pfd_clear
);

    localparam int LOCK_COUNT = 64;
    localparam int LOSS_COUNT = 8;
    localparam int SIGN_COUNT = 32;
    localparam int RANGE_COUNT = 4;

    logic [6:0] clean_run;
    logic [3:0] error_run;
    logic [5:0] up_run;
    logic [5:0] dn_run;
    logic [2:0] high_run;
    logic [2:0] low_run;

    logic       error;
    logic       clean;
    logic       only_up;
    logic       only_dn;
    logic [5:0] up_next;
    logic [5:0] dn_next;

    assign error   = err_up | err_dn;
    assign clean   = !error && !vctrl_high && !vctrl_low;
    assign only_up = err_up & ~err_dn;
    assign only_dn = err_dn & ~err_up;
    assign up_next = !(only_up && sign_enable) ? 6'd0 : (&up_run ? up_run : up_run + 6'd1);
    assign dn_next = !(only_dn && sign_enable) ? 6'd0 : (&dn_run ? dn_run : dn_run + 6'd1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {clean_run, error_run, up_run, dn_run, high_run, low_run} <= '0;
            {lock, lost, range_high, range_low, pfd_clear} <= '0;
        end else if (clear) begin
            {clean_run, error_run, up_run, dn_run, high_run, low_run} <= '0;
            {lock, lost, range_high, range_low, pfd_clear} <= '0;
        end else begin
            lost       <= 1'b0;
            range_high <= 1'b0;
            range_low  <= 1'b0;
            pfd_clear  <= 1'b0;
            if (sample) begin
                up_run <= up_next;
                dn_run <= dn_next;

                if (error) begin
                    if (error_run != LOSS_COUNT) error_run <= error_run + 4'd1;
                end else begin
                    error_run <= '0;
                end

                if (!clean) clean_run <= '0;
                else if (clean_run != LOCK_COUNT) clean_run <= clean_run + 7'd1;

                high_run <= !vctrl_high ? 3'd0 : (high_run == RANGE_COUNT ? high_run : high_run + 3'd1);
                low_run  <= !vctrl_low ? 3'd0 : (low_run == RANGE_COUNT ? low_run : low_run + 3'd1);

                if (clean && clean_run == LOCK_COUNT - 1) lock <= 1'b1;
                if (lock && error && error_run == LOSS_COUNT - 1) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                end

                // vctrl near an end of its range drops lock long before the 20 ps error bits would,
                // and names the side so that the band can step toward it
                if (lock && vctrl_high && high_run == RANGE_COUNT - 1) begin
                    lock       <= 1'b0;
                    lost       <= 1'b1;
                    range_high <= 1'b1;
                end else if (lock && vctrl_low && low_run == RANGE_COUNT - 1) begin
                    lock      <= 1'b0;
                    lost      <= 1'b1;
                    range_low <= 1'b1;
                end

                // a PFD that lost an edge reads one sign for good, so a run of one sign clears it
                // after 4 readings and then every 16
                pfd_clear <= up_next[3:0] == 4'd4 || dn_next[3:0] == 4'd4;
            end
        end

    assign slow = up_run >= SIGN_COUNT;
    assign fast = dn_run >= SIGN_COUNT;

endmodule
