`timescale 1ps/1ps
`default_nettype none

// seq_pkg: the sequencer's state codes, its alignments and st_t, the struct
// of every register that its state machine writes (sequencer.sv), shared by
// the units that work out its next state: seq_band (START, BAND, HALF),
// seq_align (ALIGN) and seq_track (TRACK).
//
// No logic: types and constants only.
package seq_pkg;
    // state codes, as the status register shows them (4 is not used)
    localparam logic [3:0] S_START = 4'd0, S_BAND = 4'd1, S_HALF = 4'd2, S_ALIGN = 4'd3,
                           S_FREQ = 4'd5, S_TRACK = 4'd6, S_FAIL = 4'd7,
                           S_OVR = 4'd8;
    // alignments
    localparam logic [2:0] AL_A = 3'd0, AL_C = 3'd1, AL_B1 = 3'd2, AL_B2 = 3'd3,
                           AL_D = 3'd4;

    // Every register the state machine writes is a field of st_t. The next
    // state is worked out twice from the present flops, once for a detector
    // sample of 0 and once for 1 (sequencer.sv, g_nx[0], g_nx[1]), and the
    // sample selects (smp: early_n in the alignments, early_s in tracking):
    // the only logic after the sample is that select, whatever the state
    // machine does with it (D5: the sample crosses from the detector).
    typedef struct packed {
        logic [3:0] state;
        logic [3:0] cnt;
        logic [2:0] b;
        logic       hb;
        logic [3:0] m1, f1, m2, f2;
        logic       pd_dsel, pd_csel, strobe_en_d, cal_fail, clamp, rule_wait;
        logic [3:0] cpc;
        logic [5:0] period_h;
        logic [7:0] t_lsb, x_code;
        logic [3:0] coarse_steps;
        logic [4:0] p0;
        logic [2:0] al_id;
        logic [1:0] al_bit;
        logic [3:0] al_r, al_lo, al_hi, al_w;
        logic [2:0] al_votes;
        logic [3:0] al_retry;
        logic [3:0] ma, fa, mc, fc;
        logic       al_probe, nb_up;
        logic [1:0] d_per, x_nt;
        logic       was_lor, bs_clear, bs_wr;
        logic [2:0] bs_band;
        logic [4:0] bs_code;
        logic       upd, upd_up, upd_coarse, lock_clr;
        logic [1:0] x_cnt;
        logic       x_sel;
        logic       x_ready;
        logic [7:0] frq_n;
    } st_t;
endpackage

`default_nettype wire
