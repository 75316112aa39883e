// Start-up and tracking sequencer.
// After reset the bands are searched in measure mode, the fast-lock code is
// loaded, and the loop tracks in coarse steps until the first reversal, then in
// fine steps until the lock detector fires. A vote acts on the state one logic
// cycle after the phase code has taken it, and no vote is taken while one that
// moved is still being counted or while a code change is still on its way to
// the detector. codes_valid is set at the first lock and decides whether a wake
// from standby relocks from the held codes or searches the bands again.
module sequencer (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       standby,
    input  logic       restart,
    input  logic       resume,
    input  logic [3:0] resume_coarse,
    input  logic [3:0] resume_fine,
    input  logic       search_found,
    input  logic       search_failed,
    input  logic [3:0] search_code,
    input  logic       move,
    input  logic       reversal,
    input  logic       locked,
    input  logic       lost,
    input  logic       pending,
    input  logic       loaded,
    input  logic       end_stop,
    output logic [3:0] state,
    output logic       lock,
    output logic       cal_fail,
    output logic       codes_valid,
    output logic       meas,
    output logic       sleep,
    output logic       search_start,
    output logic       search_active,
    output logic       code_resume,
    output logic [7:0] resume_position,
    output logic       code_load,
    output logic [7:0] load_position,
    output logic       band_load,
    output logic       filter_enable,
    output logic       filter_clear,
    output logic       detector_clear,
    output logic       coarse,
    output logic       single
);
    localparam logic [3:0] RESET        = 4'd0;
    localparam logic [3:0] BAND_SEARCH  = 4'd1;
    localparam logic [3:0] FAST_LOCK    = 4'd2;
    localparam logic [3:0] COARSE_TRACK = 4'd3;
    localparam logic [3:0] FINE_TRACK   = 4'd4;
    localparam logic [3:0] LOCKED       = 4'd5;
    localparam logic [3:0] CAL_FAIL     = 4'd6;
    localparam logic [3:0] STANDBY      = 4'd7;

    logic       standby_meta;
    logic       standby_sync;
    logic [1:0] settle;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            standby_meta <= 1'b0;
            standby_sync <= 1'b0;
        end else begin
            standby_meta <= standby;
            standby_sync <= standby_meta;
        end
    end

    logic tracking;
    logic command;
    assign tracking = (state == COARSE_TRACK) || (state == FINE_TRACK) || (state == LOCKED);
    assign command  = standby_sync || restart || (resume && state != CAL_FAIL) || (state == STANDBY);

    // coarse is a register of its own, and lock is high exactly in LOCKED, because the filter works
    // out the next vote's steps from them within half a logic cycle
    assign single        = lock;
    assign filter_enable = tracking && (settle == 2'd0) && !pending && !loaded && !move && !command;
    assign search_active = (state == BAND_SEARCH) && !command;

    logic [3:0] fine_clamped;
    assign fine_clamped = (resume_fine > 4'd8) ? 4'd8 : resume_fine;

    // Transition strobes
    logic wake;
    logic do_resume;
    logic lose_codes;
    assign wake       = (state == STANDBY) && !standby_sync;
    assign do_resume  = resume && !standby_sync && !restart && (state != CAL_FAIL) && (state != STANDBY);
    assign lose_codes = tracking && !command && (end_stop || (lost && state != LOCKED));

    // What the last vote does to codes_valid, which must hold even when a command takes the
    // state at this edge, as it would have had the vote acted at its own edge
    logic vote_locks;
    logic vote_loses;
    assign vote_locks = (state == FINE_TRACK) && locked;
    assign vote_loses = tracking && (end_stop || (lost && state != LOCKED));

    assign search_start = (wake && !cal_fail && !codes_valid) ||
                          (state == RESET && settle == 2'd0 && !command) ||
                          lose_codes;
    assign code_resume     = do_resume;
    assign resume_position = {resume_coarse, 3'd0} + {4'd0, fine_clamped};
    assign code_load       = search_found && search_active;
    assign load_position   = {1'b0, search_code, 3'd0};
    assign band_load     = do_resume;

    assign filter_clear   = (state == FAST_LOCK) || do_resume || (wake && codes_valid) ||
                            (state == LOCKED && lost && !command);
    assign detector_clear = filter_clear || (coarse && reversal && !command);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state       <= RESET;
            settle      <= 2'd1;
            lock        <= 1'b0;
            coarse      <= 1'b0;
            cal_fail    <= 1'b0;
            codes_valid <= 1'b0;
            meas        <= 1'b0;
            sleep       <= 1'b0;
        end else begin
            if (settle != 2'd0)
                settle <= settle - 2'd1;

            if (standby_sync && state != STANDBY) begin
                state  <= STANDBY;
                sleep  <= 1'b1;
                lock   <= 1'b0;
                coarse <= 1'b0;
                if (vote_loses)
                    codes_valid <= 1'b0;
                else if (vote_locks)
                    codes_valid <= 1'b1;
            end else if (state == STANDBY) begin
                if (wake) begin
                    sleep <= 1'b0;
                    if (cal_fail) begin
                        state <= CAL_FAIL;
                    end else if (codes_valid) begin
                        state <= FINE_TRACK;
                    end else begin
                        state <= BAND_SEARCH;
                        meas  <= 1'b1;
                    end
                end
            end else if (restart) begin
                state       <= RESET;
                settle      <= 2'd1;
                lock        <= 1'b0;
                coarse      <= 1'b0;
                cal_fail    <= 1'b0;
                codes_valid <= 1'b0;
                meas        <= 1'b0;
            end else if (do_resume) begin
                state  <= FINE_TRACK;
                lock   <= 1'b0;
                coarse <= 1'b0;
                meas   <= 1'b0;
                if (vote_loses)
                    codes_valid <= 1'b0;
                else if (vote_locks)
                    codes_valid <= 1'b1;
                // Leaving measure mode needs the same settling as fast lock.
                if (meas)
                    settle <= 2'd2;
            end else if (lose_codes) begin
                state       <= BAND_SEARCH;
                lock        <= 1'b0;
                coarse      <= 1'b0;
                codes_valid <= 1'b0;
                meas        <= 1'b1;
            end else begin
                case (state)
                    RESET:
                        if (settle == 2'd0) begin
                            state <= BAND_SEARCH;
                            meas  <= 1'b1;
                        end
                    BAND_SEARCH:
                        if (search_found) begin
                            state <= FAST_LOCK;
                            meas  <= 1'b0;
                        end else if (search_failed) begin
                            state    <= CAL_FAIL;
                            cal_fail <= 1'b1;
                            meas     <= 1'b0;
                        end
                    FAST_LOCK: begin
                        // The muxes have left measure mode, so the whole loop
                        // must settle once more before the first vote.
                        state  <= COARSE_TRACK;
                        coarse <= 1'b1;
                        settle <= 2'd1;
                    end
                    COARSE_TRACK:
                        if (reversal) begin
                            state  <= FINE_TRACK;
                            coarse <= 1'b0;
                        end
                    FINE_TRACK:
                        if (locked) begin
                            state       <= LOCKED;
                            lock        <= 1'b1;
                            codes_valid <= 1'b1;
                        end
                    LOCKED:
                        if (lost) begin
                            state <= FINE_TRACK;
                            lock  <= 1'b0;
                        end
                    default: ;
                endcase
            end
        end
    end
endmodule
