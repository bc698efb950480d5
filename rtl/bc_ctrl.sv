module bc_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       err_up,
    input  logic       err_dn,
    input  logic       inj_early,
    input  logic       vctrl_high,
    input  logic       vctrl_low,

    output logic [6:0] band,
    output logic [5:0] trim,
    output logic       n16,
    output logic       inj_en,
    output logic       cp_en,
    output logic       lf_preset,
    output logic       hold,
    output logic       pfd_rst,
    output logic       div_rst_n,
    output logic       clk_en
);

    logic       rst_sync_n;
    logic       up;
    logic       dn;
    logic       early;
    logic       high;
    logic       low;

    logic       enable;
    logic       n16_select;
    logic       band_force;
    logic       trim_force;
    logic       clk_force;
    logic [6:0] band_preset;
    logic [5:0] trim_preset;

    logic       band_start;
    logic [6:0] band_code;
    logic       band_next;
    logic       band_done;
    logic       band_fail;

    logic       trim_start;
    logic [5:0] trim_code;
    logic       trim_done;
    logic       trim_fail;

    logic       sample;
    logic       sign_enable;
    logic       lock_clear;
    logic       lock;
    logic       lost;
    logic       slow;
    logic       fast;
    logic       range_high;
    logic       range_low;
    logic       pfd_clear;

    logic [2:0] state;
    logic       locked;
    logic       lol_event;
    logic       cal_fail;
    logic       trim_failed;

    bc_reset_sync reset_sync (
        .clk      (ref_clk),
        .rst_n_in (rst_n),
        .rst_n    (rst_sync_n)
    );

    bc_sync #(.WIDTH(5)) error_sync (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .d     ({err_up, err_dn, inj_early, vctrl_high, vctrl_low}),
        .q     ({up, dn, early, high, low})
    );

    bc_regs regs (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .reg_we      (reg_we),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .enable      (enable),
        .n16         (n16_select),
        .band_force  (band_force),
        .trim_force  (trim_force),
        .clk_force   (clk_force),
        .band_preset (band_preset),
        .trim_preset (trim_preset),
        .band        (band),
        .trim        (trim),
        .state       (state),
        .lock        (locked),
        .lol_event   (lol_event),
        .cal_fail    (cal_fail),
        .trim_fail   (trim_failed)
    );

    bc_band_search band_search (
        .clk    (ref_clk),
        .rst_n  (rst_sync_n),
        .start  (band_start),
        .sample (sample),
        .err_up (up),
        .err_dn (dn),
        .code   (band_code),
        .next   (band_next),
        .done   (band_done),
        .fail   (band_fail)
    );

    bc_trim_search trim_search (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .start (trim_start),
        .early (early),
        .code  (trim_code),
        .done  (trim_done),
        .fail  (trim_fail)
    );

    bc_lock_det lock_det (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .clear       (lock_clear),
        .sample      (sample),
        .sign_enable (sign_enable),
        .err_up      (up),
        .err_dn      (dn),
        .vctrl_high  (high),
        .vctrl_low   (low),
        .lock        (lock),
        .lost        (lost),
        .slow        (slow),
        .fast        (fast),
        .range_high  (range_high),
        .range_low   (range_low),
        .pfd_clear   (pfd_clear)
    );

    bc_seq seq (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .enable      (enable),
        .n16_select  (n16_select),
        .band_force  (band_force),
        .trim_force  (trim_force),
        .clk_force   (clk_force),
        .band_preset (band_preset),
        .trim_preset (trim_preset),
        .band_start  (band_start),
        .band_code   (band_code),
        .band_next   (band_next),
        .band_done   (band_done),
        .band_fail   (band_fail),
        .trim_start  (trim_start),
        .trim_code   (trim_code),
        .trim_done   (trim_done),
        .trim_fail   (trim_fail),
        .sample      (sample),
        .sign_enable (sign_enable),
        .lock_clear  (lock_clear),
        .lock        (lock),
        .lost        (lost),
        .slow        (slow),
        .fast        (fast),
        .range_high  (range_high),
        .range_low   (range_low),
        .pfd_clear   (pfd_clear),
        .state       (state),
        .locked      (locked),
        .lol_event   (lol_event),
        .cal_fail    (cal_fail),
        .trim_failed (trim_failed),
        .band        (band),
        .trim        (trim),
        .n16         (n16),
        .inj_en      (inj_en),
        .cp_en       (cp_en),
        .lf_preset   (lf_preset),
        .hold        (hold),
        .pfd_rst     (pfd_rst),
        .div_rst_n   (div_rst_n),
        .clk_en      (clk_en)
    );

endmodule
