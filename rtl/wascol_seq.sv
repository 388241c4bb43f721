`timescale 1ns/1ps
// Row sequencer of the wascol column: normal readout and the Cbus/Ca test mode.
//
// Each row takes a 20-clock slot: amplifier reset and sample from clock 0, the
// reset open at 4, select from clock 5, sample edge at clock 11, select off at
// 12 and the row's pixel reset from 13. The sample closes with the amplifier
// reset, so the reset takes up whatever the hold capacitor kept from the last
// row, and the held output is valid from clock 15 to the end of the slot. A
// release pointer runs exactly tint clocks ahead of the read pointer and frees
// each row's reset as it passes clock 11 of that row, so every read row has
// integrated for exactly tint clocks. In test mode no row is selected and five
// slots ask the bench for the five Vref steps in turn. Each switch control also
// leaves as a complement from a flip-flop of its own, so the column's drivers
// start both phases on the same clock edge.
module wascol_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       mode,
  input  logic [7:0] tint,
  input  logic [6:0] rows,
  output logic       amp_rst,
  output logic       sample,
  output logic [2:0] vref_step,
  output logic       valid,
  output logic       sel,
  output logic       rst,
  output logic [6:0] row,
  output logic [6:0] rst_row,
  output logic       rst_release,
  output logic       comp,
  output logic       amp_rst_b,
  output logic       sample_b,
  output logic       sel_b,
  output logic       rst_b,
  output logic       comp_b
);

  localparam int unsigned SLOT = 20;
  localparam int unsigned TINT_MIN = 7;
  localparam int unsigned SAMPLE_EDGE = 11;

  typedef enum logic [1:0] {IDLE, PREAMBLE, RUN} state_t;

  state_t      state, state_next;
  logic        test, test_next;
  logic [7:0]  tint_q, tint_next;
  logic [6:0]  rows_q, rows_next;
  logic [7:0]  wait_count, wait_next;
  logic [4:0]  pos, pos_next;
  logic [6:0]  read_row, read_row_next;
  logic [4:0]  release_pos, release_pos_next;
  logic [6:0]  release_row, release_row_next;
  logic [2:0]  point, point_next;
  logic        pixel_reset, pixel_reset_next;
  logic        stopping, stopping_next;

  logic [7:0]  tint_clamped;
  logic [11:0] frame_limit;
  logic        accept;

  // The shortest legal integration; a shorter request runs at 7 clocks.
  assign tint_clamped = (tint < TINT_MIN) ? 8'(TINT_MIN) : tint;

  // A frame is 20 clocks per row, and tint may be at most the frame less 7.
  assign frame_limit = 12'(SLOT) * (12'(rows) + 12'd1) - 12'(TINT_MIN);
  assign accept = mode || (12'(tint_clamped) <= frame_limit);

  always_comb begin
    state_next       = state;
    test_next        = test;
    tint_next        = tint_q;
    rows_next        = rows_q;
    wait_next        = wait_count;
    pos_next         = pos;
    read_row_next    = read_row;
    release_pos_next = release_pos;
    release_row_next = release_row;
    point_next       = point;
    pixel_reset_next = pixel_reset;
    stopping_next    = stopping || !start;

    case (state)
      IDLE: begin
        stopping_next  = 1'b0;
        if (start && accept) begin
          test_next        = mode;
          tint_next        = tint_clamped;
          rows_next        = rows;
          pos_next         = 5'd0;
          read_row_next    = 7'd0;
          release_row_next = 7'd0;
          point_next       = 3'd1;
          // Start the release pointer so that row 0 is freed exactly tint
          // clocks before its first sample edge; a long tint waits first.
          if (!mode && tint_clamped > 8'(SAMPLE_EDGE)) begin
            wait_next        = tint_clamped - 8'(SAMPLE_EDGE);
            release_pos_next = 5'(SAMPLE_EDGE);
            state_next       = PREAMBLE;
          end else begin
            wait_next        = 8'd0;
            release_pos_next = mode ? 5'd0 : 5'(tint_clamped);
            state_next       = RUN;
          end
        end
      end

      PREAMBLE, RUN: begin
        // Release pointer, tint clocks ahead of the read pointer
        if (release_pos == 5'(SLOT - 1)) begin
          release_pos_next = 5'd0;
          release_row_next = (release_row == rows_q) ? 7'd0 : release_row + 7'd1;
        end else begin
          release_pos_next = release_pos + 5'd1;
        end

        if (state == PREAMBLE) begin
          wait_next = wait_count - 8'd1;
          if (wait_count == 8'd1)
            state_next = RUN;
        end else begin
          if (pos == 5'(SLOT - 1)) begin
            pos_next       = 5'd0;
            read_row_next  = (read_row == rows_q) ? 7'd0 : read_row + 7'd1;
            point_next     = (point == 3'd5) ? 3'd1 : point + 3'd1;
            if (stopping_next) state_next = IDLE;
          end else begin
            pos_next = pos + 5'd1;
          end
          // The read row goes back into reset two clocks after its sample edge.
          if (!test && read_row == 7'd0 && pos == 5'd12)
            pixel_reset_next = 1'b1;
        end
      end

      default: state_next = IDLE;
    endcase

    // Free row 0 as the release pointer reaches its sample-edge clock.
    if ((state_next == PREAMBLE || state_next == RUN) && !test_next &&
        release_pos_next == 5'(SAMPLE_EDGE) && release_row_next == 7'd0)
      pixel_reset_next = 1'b0;

    if (state_next == IDLE)
      pixel_reset_next = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      test        <= 1'b0;
      tint_q      <= 8'(TINT_MIN);
      rows_q      <= 7'd0;
      wait_count  <= 8'd0;
      pos         <= 5'd0;
      read_row    <= 7'd0;
      release_pos <= 5'd0;
      release_row <= 7'd0;
      point       <= 3'd1;
      pixel_reset <= 1'b1;
      stopping    <= 1'b0;
    end else begin
      state       <= state_next;
      test        <= test_next;
      tint_q      <= tint_next;
      rows_q      <= rows_next;
      wait_count  <= wait_next;
      pos         <= pos_next;
      read_row    <= read_row_next;
      release_pos <= release_pos_next;
      release_row <= release_row_next;
      point       <= point_next;
      pixel_reset <= pixel_reset_next;
      stopping    <= stopping_next;
    end
  end

  // Outputs, each straight from a flip-flop: the slot decode acts on the next
  // state, so that a decode glitch never reaches a switch or the tester.
  logic       reading_next, releasing_next;
  logic       amp_rst_next, sample_next, sel_next, valid_next, rst_release_next;
  logic       comp_next, select_slot_next;
  logic [6:0] row_next, rst_row_next;
  logic [2:0] vref_step_next;

  always_comb begin
    reading_next     = (state_next == RUN);
    releasing_next   = (state_next == PREAMBLE || state_next == RUN) && !test_next;
    amp_rst_next     = !reading_next || (pos_next < 5'd4);
    sample_next      = reading_next && (pos_next <= 5'd10);
    select_slot_next = reading_next && !test_next && (pos_next >= 5'd5) && (pos_next <= 5'd11);
    sel_next         = select_slot_next && (read_row_next == 7'd0);
    // The select-charge compensation device is off while any row is selected,
    // and held off through a test run so that it stays part of Cx.
    comp_next        = select_slot_next || (state_next != IDLE && test_next);
    row_next         = reading_next ? read_row_next : 7'd0;
    rst_row_next     = releasing_next ? release_row_next : 7'd0;
    rst_release_next = releasing_next && (release_pos_next == 5'(SAMPLE_EDGE));
    vref_step_next   = (reading_next && test_next && pos_next >= 5'd5) ? point_next : 3'd0;
    // Out is valid on the held sample from clock 15 to the end of the slot.
    valid_next       = reading_next && (pos_next >= 5'd15);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      amp_rst     <= 1'b1;
      sample      <= 1'b0;
      sel         <= 1'b0;
      row         <= 7'd0;
      rst_row     <= 7'd0;
      rst_release <= 1'b0;
      vref_step   <= 3'd0;
      valid       <= 1'b0;
      comp        <= 1'b0;
      amp_rst_b   <= 1'b0;
      sample_b    <= 1'b1;
      sel_b       <= 1'b1;
      rst_b       <= 1'b0;
      comp_b      <= 1'b1;
    end else begin
      amp_rst     <= amp_rst_next;
      sample      <= sample_next;
      sel         <= sel_next;
      row         <= row_next;
      rst_row     <= rst_row_next;
      rst_release <= rst_release_next;
      vref_step   <= vref_step_next;
      valid       <= valid_next;
      comp        <= comp_next;
      amp_rst_b   <= !amp_rst_next;
      sample_b    <= !sample_next;
      sel_b       <= !sel_next;
      rst_b       <= !pixel_reset_next;
      comp_b      <= !comp_next;
    end
  end

  assign rst = pixel_reset;

endmodule
