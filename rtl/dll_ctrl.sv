// ginstrobe control logic.
// CK is divided by four for the logic, and the detector decisions and sampler
// readings are gathered on CK into one word per logic cycle. The word picks one
// of the codes that the phase code has registered at mid-cycle, the codes are
// launched on the falling edge of CK and retimed on the falling edge of the
// interpolator output, and the filter, lock detector and sequencer count the
// vote one logic cycle later. A second detector on the falling edges moves the
// duty aligner's code in fine tracking and lock. Standby gates the logic clock
// and the analog enables, and the wake count runs on the ungated CK.
module dll_ctrl #(
    parameter logic signed [7:0] OFFSET_BAND0 = 8'sd4,
    parameter logic signed [7:0] OFFSET_BAND1 = -8'sd6,
    parameter logic signed [7:0] OFFSET_BAND2 = 8'sd2,
    parameter logic signed [7:0] OFFSET_BAND3 = 8'sd2
) (
    input  logic       ck,
    input  logic       ck_out,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       dec,
    input  logic       dec_fall,
    input  logic [7:0] q,
    output logic [1:0] band,
    output logic [8:0] se,
    output logic [7:0] so,
    output logic [7:0] w,
    output logic [4:0] duty,
    output logic       meas,
    output logic [15:0] line_en,
    output logic       rx_en,
    output logic       bias_en,
    output logic       sa_en,
    output logic       pd_en,
    output logic       lock,
    output logic       cal_fail,
    output logic       clk_div4,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);
    logic reset_n;
    reset_synchroniser reset_sync (
        .clock      (ck),
        .reset_in_n (rst_n),
        .reset_n    (reset_n)
    );

    // CK domain
    logic hold;
    logic phase_zero;
    logic capture_word;
    logic capture_samples;
    logic tick;
    logic launch;
    logic enable;
    logic sleep;
    clock_divider divider (
        .ck              (ck),
        .reset_n         (reset_n),
        .hold            (hold),
        .clk_div4        (clk_div4),
        .phase_zero      (phase_zero),
        .capture_word    (capture_word),
        .capture_samples (capture_samples),
        .tick            (tick),
        .launch          (launch)
    );

    standby_control power (
        .ck         (ck),
        .reset_n    (reset_n),
        .standby    (standby),
        .sleep      (sleep),
        .phase_zero (phase_zero),
        .hold       (hold),
        .enable     (enable)
    );

    logic [3:0] word_count;
    logic       word_last;
    logic [7:0] samples;
    decision_deserialiser deserialiser (
        .ck              (ck),
        .reset_n         (reset_n),
        .capture_word    (capture_word),
        .capture_samples (capture_samples),
        .dec             (dec),
        .q               (q),
        .word_count      (word_count),
        .word_last       (word_last),
        .samples         (samples)
    );

    // Registers
    logic              restart;
    logic              resume;
    logic              override_enable;
    logic [1:0]        override_band;
    logic [3:0]        resume_coarse;
    logic [3:0]        resume_fine;
    logic [1:0]        resume_band;
    logic signed [7:0] offset_band0;
    logic signed [7:0] offset_band1;
    logic signed [7:0] offset_band2;
    logic signed [7:0] offset_band3;
    logic [3:0]        lock_window;
    logic [3:0]        lock_threshold;
    logic [3:0]        loss_run;
    logic [3:0]        state;
    logic              codes_valid;
    logic [3:0]        coarse_code;
    logic [3:0]        fine_code;
    logic [1:0]        band_code;

    register_block #(
        .OFFSET_BAND0 (OFFSET_BAND0),
        .OFFSET_BAND1 (OFFSET_BAND1),
        .OFFSET_BAND2 (OFFSET_BAND2),
        .OFFSET_BAND3 (OFFSET_BAND3)
    ) registers (
        .clock           (clk_div4),
        .reset_n         (reset_n),
        .address         (reg_addr),
        .write_data      (reg_wdata),
        .write_enable    (reg_we),
        .read_data       (reg_rdata),
        .state           (state),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .codes_valid     (codes_valid),
        .coarse          (coarse_code),
        .fine            (fine_code),
        .band            (band_code),
        .restart         (restart),
        .resume          (resume),
        .override_enable (override_enable),
        .override_band   (override_band),
        .resume_coarse   (resume_coarse),
        .resume_fine     (resume_fine),
        .resume_band     (resume_band),
        .offset_band0    (offset_band0),
        .offset_band1    (offset_band1),
        .offset_band2    (offset_band2),
        .offset_band3    (offset_band3),
        .lock_window     (lock_window),
        .lock_threshold  (lock_threshold),
        .loss_run        (loss_run)
    );

    // Band search
    logic       search_start;
    logic       search_active;
    logic       search_found;
    logic       search_failed;
    logic [3:0] search_code;
    logic       band_load;
    logic [1:0] band_next;
    band_search search (
        .clock           (clk_div4),
        .reset_n         (reset_n),
        .start           (search_start),
        .active          (search_active),
        .samples         (samples),
        .override_enable (override_enable),
        .override_band   (override_band),
        .offset_band0    (offset_band0),
        .offset_band1    (offset_band1),
        .offset_band2    (offset_band2),
        .offset_band3    (offset_band3),
        .load            (band_load),
        .load_band       (resume_band),
        .band            (band_code),
        .band_next       (band_next),
        .found           (search_found),
        .failed          (search_failed),
        .code            (search_code)
    );

    // Tracking
    logic       filter_enable;
    logic       voting;
    logic       filter_clear;
    logic       detector_clear;
    logic       coarse;
    logic       single;
    logic       update;
    logic       move;
    logic       reversal;
    logic [3:0] counted;
    logic [3:0] steps_up4;
    logic [3:0] steps_up3;
    logic [3:0] steps_down3;
    logic [3:0] steps_down4;
    decision_filter filter (
        .clock       (clk_div4),
        .reset_n     (reset_n),
        .word_count  (word_count),
        .word_last   (word_last),
        .enable      (voting),
        .coarse      (coarse),
        .single      (single),
        .clear       (filter_clear),
        .update      (update),
        .move        (move),
        .reversal    (reversal),
        .counted     (counted),
        .steps_up4   (steps_up4),
        .steps_up3   (steps_up3),
        .steps_down3 (steps_down3),
        .steps_down4 (steps_down4)
    );

    logic locked;
    logic lost;
    lock_detector detector (
        .clock     (clk_div4),
        .reset_n   (reset_n),
        .clear     (detector_clear),
        .update    (update),
        .move      (move),
        .reversal  (reversal),
        .window    (lock_window),
        .threshold (lock_threshold),
        .loss_run  (loss_run),
        .locked    (locked),
        .lost      (lost)
    );

    logic       code_resume;
    logic [7:0] resume_position;
    logic       code_load;
    logic [7:0] load_position;
    logic [7:0] position;
    logic [8:0] even_next;
    logic [7:0] odd_next;
    logic [7:0] weight_next;
    logic       pending;
    logic       loaded;
    logic       end_stop;
    phase_code code (
        .clock           (clk_div4),
        .reset_n         (reset_n),
        .resume          (code_resume),
        .resume_position (resume_position),
        .load            (code_load),
        .load_position   (load_position),
        .enable          (filter_enable),
        .counted         (counted),
        .steps_up4       (steps_up4),
        .steps_up3       (steps_up3),
        .steps_down3     (steps_down3),
        .steps_down4     (steps_down4),
        .word_count      (word_count),
        .word_last       (word_last),
        .voting          (voting),
        .pending         (pending),
        .loaded          (loaded),
        .end_stop        (end_stop),
        .position        (position),
        .even_next       (even_next),
        .odd_next        (odd_next),
        .weight_next     (weight_next)
    );

    // P = 128 reads back as (15, 8)
    assign coarse_code = position[7] ? 4'd15 : position[6:3];
    assign fine_code   = position[7] ? 4'd8 : {1'b0, position[2:0]};

    sequencer control (
        .clock           (clk_div4),
        .reset_n         (reset_n),
        .standby         (standby),
        .restart         (restart),
        .resume          (resume),
        .resume_coarse   (resume_coarse),
        .resume_fine     (resume_fine),
        .search_found    (search_found),
        .search_failed   (search_failed),
        .search_code     (search_code),
        .move            (move),
        .reversal        (reversal),
        .locked          (locked),
        .lost            (lost),
        .pending         (pending),
        .loaded          (loaded),
        .end_stop        (end_stop),
        .state           (state),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .codes_valid     (codes_valid),
        .meas            (meas),
        .sleep           (sleep),
        .search_start    (search_start),
        .search_active   (search_active),
        .code_resume     (code_resume),
        .resume_position (resume_position),
        .code_load       (code_load),
        .load_position   (load_position),
        .band_load       (band_load),
        .filter_enable   (filter_enable),
        .filter_clear    (filter_clear),
        .detector_clear  (detector_clear),
        .coarse          (coarse),
        .single          (single)
    );

    // Line cells: all of them while the samplers read the taps, else cells 1 to c + 3 with c the lower
    // selected tap. Cell k runs when a selected tap lies at k - 2 or above, so the upper selected tap
    // sees a switching next cell and one more cell covers a carry.
    logic [16:0] taps_next;
    logic [15:0] cells_next;
    logic        cells_all;
    always_comb begin
        for (int tap = 0; tap < 17; tap++)
            taps_next[tap] = (tap % 2 == 0) ? even_next[tap / 2] : odd_next[tap / 2];
        for (int k = 1; k <= 16; k++)
            cells_next[k - 1] = |(taps_next >> (k < 2 ? 0 : k - 2));
    end
    assign cells_all = (state == 4'd0) || (state == 4'd1) || (state == 4'd2);

    logic [15:0] cells;

    // Codes to the line and interpolator
    code_retimer retimer (
        .ck          (ck),
        .ck_out      (ck_out),
        .reset_n     (reset_n),
        .tick        (tick),
        .launch      (launch),
        .band_next   (band_next),
        .even_next   (even_next),
        .odd_next    (odd_next),
        .weight_next (weight_next),
        .cells_all   (cells_all),
        .cells_next  (cells_next),
        .band        (band),
        .se          (se),
        .so          (so),
        .w           (w),
        .cells       (cells)
    );

    // Falling-edge aligner. It moves only while the phase loop tracks in fine steps or holds lock,
    // and standby stops the ticks, so its code is held through standby with the others.
    logic duty_track;
    assign duty_track = (state == 4'd4) || (state == 4'd5);

    duty_tracker aligner (
        .ck           (ck),
        .ck_out       (ck_out),
        .reset_n      (reset_n),
        .capture_word (capture_word),
        .hold         (hold),
        .track        (duty_track),
        .locked       (state == 4'd5),
        .dec_fall     (dec_fall),
        .duty         (duty)
    );

    // Enables return as soon as the standby pin falls
    assign rx_en   = enable;
    assign bias_en = enable;
    assign line_en = cells & {16{enable}};
    assign pd_en   = enable;
    assign sa_en   = enable && meas;
endmodule
