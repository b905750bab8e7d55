`timescale 1ns/1ps

// Sequencer and code arithmetic for one TDC column. In normal mode each slot
// of SLOT clock cycles resets the column, arms it, waits for the synchronised
// DONE and turns the frozen ring, counter, STOP sample and Vernier thermometer
// into a code using per-phase step weights. Test mode (after reset with MODE
// high, or on each rise of MODE) counts ring ticks in a 40-cycle window and
// measures the fine code of every phase step at four dither settings, and the
// rounded means replace the weights used by later conversions.

module tdc_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        MODE,
  input  logic [7:0]  SLOT,
  input  logic        DONE,
  input  logic [7:0]  PH,
  input  logic [4:0]  CNT,
  input  logic [7:0]  SMP,
  input  logic [23:0] VT,
  output logic        ARM,
  output logic        FRST,
  output logic        TM,
  output logic [2:0]  TM_SEL,
  output logic        TM_SAME,
  output logic [1:0]  TM_DITHER,
  output logic        WIN,
  output logic [14:0] CODE,
  output logic        VALID,
  output logic        HIT,
  output logic [12:0] CRS,
  output logic [4:0]  FINE,
  output logic [13:0] NWIN,
`ifdef COSIM
  // ngspice's Icarus bridge passes only 32 bits a port
  output logic [31:0] KQ_HI,
  output logic [31:0] KQ_LO,
`else
  output logic [63:0] KQ,
`endif
  output logic [6:0]  F0Q,
  output logic        TVALID,
  output logic        TERR
);

  localparam int WindowCycles = 40;
  localparam int ResetCycles  = 2;
  localparam int TmLastStep   = 37;
  localparam logic [7:0] KqReset = 8'd64;
  localparam int ArmLead      = 2;
  localparam int CodeCycles   = 4;

`ifdef COSIM
  logic [63:0] KQ;
  assign {KQ_HI, KQ_LO} = KQ;
`endif

  // phase decoding

  // Last phase to have risen: PH[p] high and PH[p+1] low. A clean state
  // (four high, four low) wins over a bubbled one.
  function automatic logic [2:0] decode_phase(input logic [7:0] s);
    logic [7:0] r;
    logic       found;
    decode_phase = 3'd0;
    found = 1'b0;
    for (int p = 0; p < 8; p++) begin
      r = (s >> p) | (s << (8 - p));
      if (!found && r[0] && r[7] && r[6] && r[5] && !r[1] && !r[2] && !r[3] && !r[4]) begin
        decode_phase = p[2:0];
        found = 1'b1;
      end
    end
    for (int p = 0; p < 8; p++) begin
      r = (s >> p) | (s << (8 - p));
      if (!found && r[0] && !r[1]) begin
        decode_phase = p[2:0];
        found = 1'b1;
      end
    end
  endfunction

  function automatic logic [4:0] count_ones(input logic [23:0] v);
    count_ones = 5'd0;
    for (int i = 0; i < 24; i++)
      count_ones = count_ones + {4'd0, v[i]};
  endfunction

  // input synchronisers

  logic [2:0] done_sync, msb_sync;
  logic [1:0] mode_sync;
  logic       mode_seen;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      done_sync <= '0;
      msb_sync  <= '0;
    end else if (FRST) begin
      done_sync <= '0;
      msb_sync  <= '0;
    end else begin
      done_sync <= {done_sync[1:0], DONE};
      msb_sync  <= {msb_sync[1:0], CNT[4]};
    end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      mode_sync <= '0;
      mode_seen <= 1'b0;
    end else begin
      mode_sync <= {mode_sync[0], MODE};
      mode_seen <= mode_sync[1];
    end

  // Capture waits for a third DONE flop, so that a CNT[4] fall which resolved
  // a cycle late in its own synchroniser is already in wraps_next.
  wire done_now  = done_sync[2];
  wire msb_fall  = msb_sync[2] & ~msb_sync[1];
  wire mode_rise = mode_sync[1] & ~mode_seen;

  // counter wraps

  logic [5:0] wraps;
  wire  [5:0] wraps_next = wraps + {5'd0, msb_fall};

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      wraps <= '0;
    else if (FRST)
      wraps <= '0;
    else
      wraps <= wraps_next;

  // tick count of the frozen ring

  wire  [2:0]  phase_frozen = decode_phase(PH);
  wire  [2:0]  phase_stop   = decode_phase(SMP) + 3'd1;
  wire  [4:0]  fine_now     = count_ones(VT);
  wire  [16:0] ticks_now    = {3'd0, wraps_next, CNT, phase_frozen} - 17'd8;

  // sequencer

  typedef enum logic [1:0] {Boot, Slot, Test} state_t;

  state_t     state;
  logic [7:0] cycle;
  logic [5:0] step;
  logic       waiting, captured, compute, show_fine;
  logic       tm_request;
  logic [CodeCycles-2:0] settling;

  logic [16:0] n_frozen;
  logic [2:0]  p_frozen, p_stop;
  logic [4:0]  fine_held;

  wire [7:0] slot_last  = (SLOT < 8'd8) ? 8'd7 : SLOT - 8'd1;
  wire       timeout    = (cycle == slot_last - 8'd1);
  wire       select_now = (cycle == 8'd1);
  wire       capture    = waiting && done_now;

  wire [3:0] pair   = (step - 6'd1) >> 2;
  wire [1:0] dither = (step - 6'd1) & 6'd3;

  wire [7:0] kq_sum   = KQ[8*pair[2:0] +: 8] + {3'd0, fine_now};
  wire [6:0] f0q_sum  = F0Q + {2'd0, fine_now};

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state      <= Boot;
      cycle      <= '0;
      step       <= '0;
      waiting    <= 1'b0;
      captured   <= 1'b0;
      compute    <= 1'b0;
      show_fine  <= 1'b0;
      tm_request <= 1'b0;
      settling   <= '0;
      ARM        <= 1'b0;
      FRST       <= 1'b0;
      TM         <= 1'b0;
      TM_SEL     <= '0;
      TM_SAME    <= 1'b0;
      TM_DITHER  <= '0;
      WIN        <= 1'b0;
      VALID      <= 1'b0;
      HIT        <= 1'b0;
      NWIN       <= '0;
      KQ         <= {8{KqReset}};
      F0Q        <= '0;
      TVALID     <= 1'b0;
      TERR       <= 1'b0;
      n_frozen   <= '0;
      p_frozen   <= '0;
      p_stop     <= '0;
      fine_held  <= '0;
    end else begin
      VALID    <= 1'b0;
      compute  <= settling[CodeCycles-2];
      settling <= settling << 1;
      show_fine <= 1'b0;
      if (mode_rise)
        tm_request <= 1'b1;

      // result of last capture, one cycle after it
      if (compute) begin
        VALID <= 1'b1;
        HIT   <= 1'b1;
      end

      case (state)
        Boot: begin
          cycle <= cycle + 8'd1;
          if (cycle == 8'd3) begin
            cycle <= '0;
            if (tm_request || mode_rise) begin
              state      <= Test;
              step       <= '0;
              tm_request <= 1'b0;
              TVALID     <= 1'b0;
              TERR       <= 1'b0;
            end else begin
              state <= Slot;
              FRST  <= 1'b1;
            end
          end
        end

        // Normal slot: FRST in cycles 0 and 1, ARM from cycle 2 until capture.
        Slot: begin
          cycle <= cycle + 8'd1;
          if (cycle == ResetCycles - 1) begin
            FRST     <= 1'b0;
            ARM      <= 1'b1;
            waiting  <= 1'b1;
            captured <= 1'b0;
          end
          if (capture) begin
            waiting   <= 1'b0;
            captured  <= 1'b1;
            ARM       <= 1'b0;
            settling[0] <= 1'b1;
            n_frozen  <= ticks_now;
            p_frozen  <= phase_frozen;
            p_stop    <= phase_stop;
            fine_held <= fine_now;
          end else if (timeout && !captured && cycle >= ResetCycles) begin
            waiting  <= 1'b0;
            captured <= 1'b1;
            ARM      <= 1'b0;
            VALID    <= 1'b1;
            HIT      <= 1'b0;
          end
          if (cycle >= slot_last) begin
            cycle   <= '0;
            waiting <= 1'b0;
            ARM     <= 1'b0;
            if (tm_request || mode_rise) begin
              state      <= Test;
              step       <= '0;
              tm_request <= 1'b0;
              TVALID     <= 1'b0;
              TERR       <= 1'b0;
            end else
              FRST <= 1'b1;
          end
        end

        // Test steps: 0 is the window, 1 to 36 the pair conversions, 37 the
        // exit. Each begins with one idle cycle and three of FRST. TM and the
        // selects change one cycle into FRST, so the column never sees them
        // move outside its reset.
        Test: begin
          cycle <= cycle + 8'd1;
          if (cycle == 8'd0) begin
            FRST <= 1'b1;
            if (step == TmLastStep)
              ARM <= 1'b0;
          end
          if (select_now) begin
            if (step == TmLastStep) begin
              TM        <= 1'b0;
              TM_SEL    <= '0;
              TM_SAME   <= 1'b0;
              TM_DITHER <= '0;
            end else begin
              TM        <= 1'b1;
              TM_SEL    <= (step == 6'd0 || pair == 4'd8) ? 3'd0 : pair[2:0];
              TM_SAME   <= (step != 6'd0) && (pair == 4'd8);
              TM_DITHER <= (step == 6'd0) ? 2'd0 : dither;
            end
          end
          if (cycle == ResetCycles + 1)
            FRST <= 1'b0;

          // WIN and ARM rise one cycle after FRST falls, clear of the reset release
          if (step == 6'd0) begin
            if (cycle == ResetCycles + 2)
              WIN <= 1'b1;
            if (cycle == ResetCycles + 2 + WindowCycles)
              WIN <= 1'b0;
            if (cycle == ResetCycles + 6 + WindowCycles) begin
              NWIN  <= ticks_now[13:0] + 14'd1;
              KQ    <= '0;
              F0Q   <= '0;
              step  <= 6'd1;
              cycle <= '0;
            end
          end else if (step == TmLastStep) begin
            if (cycle == ResetCycles + 1) begin
              for (int k = 0; k < 8; k++) begin
                if (KQ[8*k +: 8] < {1'b0, F0Q}) begin
                  KQ[8*k +: 8] <= '0;
                  TERR         <= 1'b1;
                end else
                  KQ[8*k +: 8] <= KQ[8*k +: 8] - {1'b0, F0Q};
              end
              TVALID <= 1'b1;
              state  <= Slot;
              cycle  <= '0;
              FRST   <= 1'b1;
            end
          end else begin
            // ARM first rises in the first pair step, and the comparators need
            // up to about 17 ns to settle (ss_1v62_m40), so WIN follows ARM by
            // two cycles. ARM then stays high between pair conversions: turning
            // the comparators off and on for every one costs a settling each time.
            if (cycle == ResetCycles + 2)
              ARM <= 1'b1;
            if (cycle == ResetCycles + 2 + ArmLead) begin
              WIN     <= 1'b1;
              waiting <= 1'b1;
            end
            if (capture) begin
              WIN       <= 1'b0;
              waiting   <= 1'b0;
              fine_held <= fine_now;
              show_fine <= 1'b1;
              if (pair == 4'd8)
                F0Q <= f0q_sum;
              else
                KQ[8*pair[2:0] +: 8] <= kq_sum;
            end else if (waiting && timeout) begin
              WIN     <= 1'b0;
              waiting <= 1'b0;
              TERR    <= 1'b1;
            end

            // Every pair step lasts one slot, so test mode always takes the
            // same number of cycles and the slots after it stay predictable.
            if (cycle == slot_last) begin
              step  <= step + 6'd1;
              cycle <= '0;
            end
          end
        end

        default: state <= Boot;
      endcase
    end

  // code arithmetic

  // The arithmetic below takes about 27 ns at the slow corner, so CODE and CRS
  // load CodeCycles cycles after capture. The constraints declare the same
  // multicycle path, from n_frozen, p_frozen, p_stop, fine_held, KQ and F0Q.

  logic [6:0]  weight [8];
  logic [9:0]  prefix [9];

  always_comb begin
    prefix[0] = '0;
    for (int k = 0; k < 8; k++) begin
      weight[k]   = 7'(({1'b0, KQ[8*k +: 8]} + 9'd2) >> 2);
      prefix[k+1] = prefix[k] + {3'd0, weight[k]};
    end
  end

  // A negative count (STOP before the first tick) reads as 0, and counts and
  // codes saturate at their widths.
  wire [5:0]  offset    = 6'(({1'b0, F0Q} + 8'd2) >> 2);
  // The ring freezes a fixed delay after SP1, which the block runs put 7 to 8 rises
  // after SP1's tick over the locked and crossed corners. The count therefore steps
  // back 4 to 11 ticks, read from the phases modulo eight, and not 0 to 7.
  wire [2:0]  back_mod  = p_frozen - p_stop;
  wire [3:0]  back      = back_mod < 3'd4 ? {1'b1, back_mod} : {1'b0, back_mod};
  wire [16:0] diff      = n_frozen - {13'd0, back};
  wire [12:0] coarse    = diff[16] ? 13'd0 : (|diff[15:13] ? 13'h1fff : diff[12:0]);
  wire [19:0] weighted  = 20'(coarse[12:3] * prefix[8]) + {10'd0, prefix[coarse[2:0]]};
  wire [20:0] code_full = {1'b0, weighted} + {15'd0, offset} - {16'd0, fine_held};

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      CODE <= '0;
      CRS  <= '0;
      FINE <= '0;
    end else begin
      if (compute) begin
        CODE <= code_full[20] ? 15'd0 : (|code_full[19:15] ? 15'h7fff : code_full[14:0]);
        CRS  <= coarse;
      end
      // test-mode fine codes show on FINE too, for the tester's record
      if (compute || show_fine)
        FINE <= fine_held;
    end

endmodule
