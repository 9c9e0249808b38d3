// vencol read sequencer

`timescale 1ns / 1ps

module vencol_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       read,
    input  logic [6:0] tint,
    input  logic [7:0] twake,
    output logic       pd,
    output logic       rst,
    output logic       clamp,
    output logic       sel,
    output logic       chop,
    output logic       valid,
    output logic       busy
);

  localparam int unsigned MinWake = 5;
  localparam int unsigned SelLead = 5;
  localparam int unsigned TransferCycles = 10;
  localparam int unsigned ValidCycles = 5;

  typedef enum logic [2:0] {
    Sleep,
    Wake,
    Integrate,
    Hold,
    Transfer,
    Valid,
    Finish
  } phase_t;

  phase_t phase, phase_next;
  logic [7:0] count, count_next;
  logic [6:0] tint_held;
  logic [7:0] wake_cycles;
  logic [1:0] reset_sync;
  logic sync_n;

  // assert asynchronously, release on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign sync_n = reset_sync[1];

  assign wake_cycles = (twake < 8'(MinWake)) ? 8'(MinWake) : twake;

  // next phase and cycles left in it
  always_comb begin
    phase_next = phase;
    count_next = (count == 8'd0) ? 8'd0 : count - 8'd1;
    case (phase)
      Sleep:
        if (read) begin
          phase_next = Wake;
          count_next = wake_cycles - 8'd1;
        end
      Wake:
        if (count == 8'd0) begin
          if (tint_held == 7'd0) begin
            phase_next = Hold;
            count_next = 8'd0;
          end else begin
            phase_next = Integrate;
            count_next = 8'(tint_held) - 8'd1;
          end
        end
      Integrate:
        if (count == 8'd0) begin
          phase_next = Hold;
          count_next = 8'd0;
        end
      Hold: begin
        phase_next = Transfer;
        count_next = 8'(TransferCycles - 1);
      end
      Transfer:
        if (count == 8'd0) begin
          phase_next = Valid;
          count_next = 8'(ValidCycles - 1);
        end
      Valid:
        if (count == 8'd0) begin
          phase_next = Finish;
          count_next = 8'd0;
        end
      default: begin
        phase_next = Sleep;
        count_next = 8'd0;
      end
    endcase
  end

  // phase register and registered outputs, reset through the synchroniser
  always_ff @(posedge clk or negedge sync_n) begin
    if (!sync_n) begin
      phase <= Sleep;
      count <= 8'd0;
      tint_held <= 7'd0;
      pd <= 1'b1;
      rst <= 1'b1;
      clamp <= 1'b0;
      sel <= 1'b0;
      chop <= 1'b0;
      valid <= 1'b0;
      busy <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      if (phase == Sleep && read) tint_held <= tint;
      pd <= (phase_next == Sleep);
      // a dark read (tint 0) keeps the reset closed through hold
      rst <= !(phase_next == Integrate || (phase_next == Hold && tint_held != 7'd0));
      clamp <= (phase_next == Wake || phase_next == Integrate);
      sel <= (phase_next == Wake && count_next < 8'(SelLead)) || (phase_next != Sleep && phase_next != Wake);
      // chop runs A B B A counted back from the last integrate cycle, so every
      // tint ends on a whole A cycle and no toggle meets the clamp opening
      chop <= (phase_next == Integrate) && (count_next[1] ^ count_next[0]);
      valid <= (phase_next == Valid);
      busy <= (phase_next != Sleep);
    end
  end

endmodule
