// Avequad control logic
`timescale 1ns / 1ps

module avequad_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       late,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [2:0] ld,
    output logic       bias_en,
    output logic       ring_en,
    output logic       cp_en,
    output logic       preset,
    output logic       preset_top,
    output logic       preset_bottom,
    output logic       quad_en,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

  logic       rst_ref_n;
  logic       rst_fb_n;
  logic       enable;
  logic       auto_relock;
  logic       quad_allow;
  logic       force_band;
  logic [3:0] n_value;
  logic [3:0] forced_band;
  logic       restart;
  logic       n_change;
  logic       force_change;
  logic       window_done;
  logic [7:0] window_count;
  logic       freq_restart;
  logic       freq_clear;
  logic [3:0] search_code;
  logic       search_busy;
  logic       search_done;
  logic       search_clear;
  logic       search_result;
  logic       lock_seen;
  logic       lost;
  logic       acquire;
  logic       locked;
  logic       ref_stopped;
  logic       ref_event;
  logic       lock_held;
  logic       lol_held;
  logic       ref_lost_held;
  logic       searching;

  // Release reset in each clock domain
  reset_sync u_reset_ref (
      .clk       (clk_ref),
      .rst_n     (rst_n),
      .rst_sync_n(rst_ref_n)
  );

  reset_sync u_reset_fb (
      .clk       (fb),
      .rst_n     (rst_n),
      .rst_sync_n(rst_fb_n)
  );

  // Reset the registers straight from rst_n
  // They change only on a write, so a release near a clk_ref edge is harmless, and a write in the
  // first cycle after the release is kept.
  regs u_regs (
      .clk_ref     (clk_ref),
      .rst_n       (rst_n),
      .reg_addr    (reg_addr),
      .reg_wdata   (reg_wdata),
      .reg_we      (reg_we),
      .reg_rdata   (reg_rdata),
      .band        (band),
      .lock        (lock),
      .lol         (lol),
      .cal_fail    (cal_fail),
      .ref_lost    (ref_lost_held || ref_stopped),
      .searching   (searching),
      .fcount      (window_count),
      .enable      (enable),
      .auto_relock (auto_relock),
      .quad_allow  (quad_allow),
      .force_band  (force_band),
      .n_value     (n_value),
      .forced_band (forced_band),
      .restart     (restart),
      .n_change    (n_change),
      .force_change(force_change)
  );

  freq_count u_freq_count (
      .clk_ref     (clk_ref),
      .rst_ref_n   (rst_ref_n),
      .fb          (fb),
      .rst_fb_n    (rst_fb_n),
      .restart     (freq_restart),
      .clear       (freq_clear),
      .done        (window_done),
      .window_count(window_count)
  );

  band_search u_band_search (
      .clk_ref     (clk_ref),
      .rst_n       (rst_ref_n),
      .clear       (search_clear),
      .result_valid(search_result),
      .count       (window_count),
      .code        (search_code),
      .busy        (search_busy),
      .done        (search_done)
  );

  lock_detect u_lock_detect (
      .clk_ref     (clk_ref),
      .rst_n       (rst_ref_n),
      .late        (late),
      .acquire     (acquire),
      .locked      (locked),
      .window_done (window_done),
      .window_count(window_count),
      .lock_seen   (lock_seen),
      .lost        (lost)
  );

  ref_watch u_ref_watch (
      .clk_ref    (clk_ref),
      .rst_ref_n  (rst_ref_n),
      .fb         (fb),
      .rst_fb_n   (rst_fb_n),
      .ref_stopped(ref_stopped),
      .ref_event  (ref_event)
  );

  seq u_seq (
      .clk_ref      (clk_ref),
      .rst_n        (rst_ref_n),
      .enable       (enable),
      .auto_relock  (auto_relock),
      .quad_allow   (quad_allow),
      .force_band   (force_band),
      .forced_band  (forced_band),
      .restart      (restart),
      .n_change     (n_change),
      .force_change (force_change),
      .window_done  (window_done),
      .window_count (window_count),
      .search_code  (search_code),
      .search_busy  (search_busy),
      .search_done  (search_done),
      .lock_seen    (lock_seen),
      .lost         (lost),
      .ref_event    (ref_event),
      .band         (band),
      .ring_en      (ring_en),
      .cp_en        (cp_en),
      .preset       (preset),
      .preset_top   (preset_top),
      .preset_bottom(preset_bottom),
      .quad_en      (quad_en),
      .lock         (lock_held),
      .lol          (lol_held),
      .cal_fail     (cal_fail),
      .ref_lost     (ref_lost_held),
      .searching    (searching),
      .acquire      (acquire),
      .locked       (locked),
      .freq_restart (freq_restart),
      .freq_clear   (freq_clear),
      .search_clear (search_clear),
      .search_result(search_result)
  );

  // Gate lock with the fb-domain watchdog
  // This path needs no clk_ref edge, so lock falls while the reference is stopped.
  assign lock    = lock_held && !ref_stopped;
  assign lol     = lol_held || ref_stopped;

  assign ld      = 3'(n_value - 4'd1);
  assign bias_en = 1'b1;

endmodule
