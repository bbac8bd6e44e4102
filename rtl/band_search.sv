// Band search
`timescale 1ns / 1ps

module band_search (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       result_valid,
    input  logic [7:0] count,
    output logic [3:0] code,
    output logic       busy,
    output logic       done
);

  localparam logic [7:0] FAST_COUNT = 8'd65;

  typedef enum logic [1:0] {
    STEP,
    NEIGHBOUR,
    CHOOSE,
    DONE
  } phase_t;

  phase_t      phase;
  logic [ 3:0] bit_under_test;
  logic [15:0] counted;
  logic [15:0] fast;
  logic        count_fast;
  logic [ 3:0] kept;
  logic [ 3:0] neighbour;
  logic [15:0] counted_next;
  logic [ 3:0] slowest_fast;

  // One test for step, neighbour and choice
  assign count_fast = count >= FAST_COUNT;

  // Keep the code's bit when the ring is fast
  assign kept = count_fast ? code : code & ~bit_under_test;
  assign neighbour = (kept == 4'd15) ? kept : kept + 4'd1;
  assign counted_next = counted | (16'd1 << code);

  // Pick the slowest code that counted fast, code 0 if none did
  always_comb begin
    slowest_fast = 4'd0;
    for (int i = 0; i < 16; i++) if (fast[i]) slowest_fast = 4'(i);
  end

  // Step through the codes: four binary steps from 8, then the neighbour
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= STEP;
      code           <= 4'd8;
      bit_under_test <= 4'd8;
      counted        <= 16'd0;
      fast           <= 16'd0;
    end else if (clear) begin
      phase          <= STEP;
      code           <= 4'd8;
      bit_under_test <= 4'd8;
      counted        <= 16'd0;
      fast           <= 16'd0;
    end else begin
      case (phase)
        STEP: begin
          if (result_valid) begin
            counted[code] <= 1'b1;
            fast[code]    <= count_fast;
            if (bit_under_test == 4'd1) begin
              if (counted_next[neighbour]) begin
                phase <= CHOOSE;
              end else begin
                phase <= NEIGHBOUR;
                code  <= neighbour;
              end
            end else begin
              bit_under_test <= bit_under_test >> 1;
              code           <= kept | (bit_under_test >> 1);
            end
          end
        end
        NEIGHBOUR: begin
          if (result_valid) begin
            counted[code] <= 1'b1;
            fast[code]    <= count_fast;
            phase         <= CHOOSE;
          end
        end
        CHOOSE: begin
          code  <= slowest_fast;
          phase <= DONE;
        end
        default: ;
      endcase
    end
  end

  assign busy = phase == CHOOSE;
  assign done = phase == DONE;

endmodule
