`timescale 1ns / 1ps

// Successive-approximation search for the signed offset trim code. The comparator decides on
// the rising edge of clk and every register here moves on the falling edge, so the DAC and the
// amplifier settle during the low half of the cycle. Seven falling edges after trim_en rises clear
// the code, take the sign, decide magnitude bits 3 to 0 and round with one comparison against the
// half cell, and done then holds the code until rst_n, a new trim or a load. A load (code_load high
// with trim_en low, on a falling edge) writes the code, sets done and clears limit, so every output
// is defined by the load alone, whether or not a reset or a trim came before it. When trim_en falls
// before done, the search is abandoned with done low, and the DAC drives exactly the code shown.
module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       code_load,
    input  logic [4:0] code_in,
    input  logic       comp,
    output logic [4:0] code,
    output logic       done,
    output logic       limit,
    output logic [4:0] an,
    output logic [4:0] bp
);

  // Search steps, named after what the next falling edge does
  localparam logic [2:0] CLEAR = 3'd0;
  localparam logic [2:0] SIGN  = 3'd1;
  localparam logic [2:0] BIT3  = 3'd2;
  localparam logic [2:0] BIT2  = 3'd3;
  localparam logic [2:0] BIT1  = 3'd4;
  localparam logic [2:0] BIT0  = 3'd5;
  localparam logic [2:0] ROUND = 3'd6;
  localparam logic [2:0] HOLD  = 3'd7;

  logic [2:0] step;
  logic       sign;
  logic [3:0] magnitude;
  logic       half;

  logic       sign_next;
  logic [3:0] magnitude_next;
  logic       half_next;
  logic       done_next;
  logic       limit_next;
  logic [3:0] trial;
  logic       holds;
  logic [4:0] enable_next;
  logic       search_rst_n;
  logic [3:0] an_cells;
  logic [3:0] bp_cells;
  logic       an_half;
  logic       bp_half;

  assign code  = {sign, magnitude};
  assign an    = {an_cells, an_half};
  assign bp    = {bp_cells, bp_half};
  assign holds = (comp == sign);

  // The step counter is held clear while trim_en is low, so that a new trim starts from the
  // first edge even when clk stays idle in normal mode. trim_en must be stable for the
  // recovery time before the first falling edge of a trim.
  assign search_rst_n = rst_n & trim_en;

  // Step counter
  always_ff @(negedge clk or negedge search_rst_n) begin
    if (!search_rst_n) step <= CLEAR;
    else if (step != HOLD) step <= step + 3'd1;
  end

  // Bit under trial
  always_comb begin
    case (step)
      BIT3:    trial = 4'b1000;
      BIT2:    trial = 4'b0100;
      BIT1:    trial = 4'b0010;
      BIT0:    trial = 4'b0001;
      default: trial = 4'b0000;
    endcase
  end

  // Next code and flags
  always_comb begin
    sign_next      = sign;
    magnitude_next = magnitude;
    half_next      = half;
    done_next      = done;
    limit_next     = limit;

    if (trim_en) begin
      case (step)
        CLEAR: begin
          sign_next      = 1'b0;
          magnitude_next = 4'd0;
          half_next      = 1'b0;
          done_next      = 1'b0;
          limit_next     = 1'b0;
        end

        SIGN: begin
          sign_next      = comp;
          magnitude_next = 4'b1000;
        end

        BIT3, BIT2, BIT1, BIT0: begin
          magnitude_next = (holds ? magnitude : magnitude & ~trial) | (trial >> 1);
          half_next      = (step == BIT0);
        end

        ROUND: begin
          half_next = 1'b0;
          done_next = 1'b1;
          if (holds) begin
            if (magnitude == 4'd15) limit_next = 1'b1;
            else magnitude_next = magnitude + 4'd1;
          end
        end

        default: ;
      endcase
    end else if (code_load) begin
      {sign_next, magnitude_next} = code_in;
      half_next  = 1'b0;
      done_next  = 1'b1;
      limit_next = 1'b0;
    end
  end

  assign enable_next = {magnitude_next, half_next};

  // Code, flags and DAC steering
  // an and bp come straight from flip-flops so that the DAC switches see no decode glitches.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign      <= 1'b0;
      magnitude <= 4'd0;
      done      <= 1'b0;
      limit     <= 1'b0;
      an_cells  <= 4'd0;
      bp_cells  <= 4'd0;
    end else begin
      sign      <= sign_next;
      magnitude <= magnitude_next;
      done      <= done_next;
      limit     <= limit_next;
      an_cells  <= enable_next[4:1] & {4{sign_next}};
      bp_cells  <= enable_next[4:1] & ~{4{sign_next}};
    end
  end

  // Half cell
  // The half cell is on only during the rounding step, and code never shows it. It is cleared
  // as soon as trim_en falls, without waiting for a clk edge that normal mode may never give,
  // so that a search abandoned before done leaves the DAC at exactly the code shown.
  always_ff @(negedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      half    <= 1'b0;
      an_half <= 1'b0;
      bp_half <= 1'b0;
    end else begin
      half    <= half_next;
      an_half <= half_next & sign_next;
      bp_half <= half_next & ~sign_next;
    end
  end

endmodule
