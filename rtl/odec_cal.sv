module odec_cal (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        cmpout,
  output logic [27:0] trim,
  output logic [6:0]  calsel,
  output logic        swap,
  output logic        done
);

  typedef enum logic [1:0] {IDLE, RUN, FINISHED} state_t;

  state_t     state;
  logic [2:0] cell_index;
  logic [3:0] step;
  logic [3:0] trial_a, trial_b;

  // decision for the trial just evaluated
  // with SWAP set the comparator output is inverted, so undo it with the
  // swap that was applied to that trial
  logic above;
  assign above = cmpout ^ swap;

  // successive approximation, offset binary (u = code + 8)
  // step 1 resolves bit 3 of search a, step 2 bit 3 of search b, and so on
  logic [1:0] bit_index;
  logic [3:0] bit_mask;
  logic [3:0] decided_a, decided_b;
  logic [4:0] sum;
  logic [3:0] mean;

  assign bit_index = 2'd3 - 2'((step - 4'd1) >> 1);
  assign bit_mask  = 4'b0001 << bit_index;

  always_comb begin
    decided_a = trial_a;
    decided_b = trial_b;
    if (above) begin
      decided_a = trial_a & ~bit_mask;
      decided_b = trial_b & ~bit_mask;
    end
    if (bit_index != 2'd0) begin
      decided_a = decided_a | (bit_mask >> 1);
      decided_b = decided_b | (bit_mask >> 1);
    end
  end

  assign sum  = {1'b0, trial_a} + {1'b0, decided_b} + 5'd1;
  assign mean = 4'(sum >> 1);

  function automatic logic [3:0] twos(input logic [3:0] u);
    twos = {~u[3], u[2:0]};
  endfunction

  // rst is synchronous. start is only taken while idle, so a new calibration
  // needs a reset first.
  always_ff @(posedge clk) begin
    if (rst) begin
      state      <= IDLE;
      cell_index <= '0;
      step       <= '0;
      trial_a    <= 4'd8;
      trial_b    <= 4'd8;
      trim       <= '0;
      calsel     <= '0;
      swap       <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        IDLE: if (start) begin
          state      <= RUN;
          cell_index <= '0;
          step       <= '0;
          trial_a    <= 4'd8;
          trial_b    <= 4'd8;
          calsel     <= 7'b0000001;
          swap       <= 1'b0;
        end

        RUN: begin
          step <= step + 4'd1;

          // settling cycle, first trial of a already applied
          if (step == 4'd0) begin
            trim[4*cell_index +: 4] <= twos(trial_a);
            swap <= 1'b0;
          end

          // odd steps read search a and apply search b
          else if (step <= 4'd8 && step[0]) begin
            trial_a <= decided_a;
            trim[4*cell_index +: 4] <= twos(trial_b);
            swap <= 1'b1;
          end

          // even steps read search b, and step 8 writes the rounded mean
          else if (step <= 4'd8) begin
            trial_b <= decided_b;
            swap <= 1'b0;
            if (step == 4'd8)
              trim[4*cell_index +: 4] <= twos(mean);
            else
              trim[4*cell_index +: 4] <= twos(trial_a);
          end

          // final code held with CALSEL still set, then next cell
          else begin
            step    <= '0;
            trial_a <= 4'd8;
            trial_b <= 4'd8;
            if (cell_index == 3'd6) begin
              state  <= FINISHED;
              calsel <= '0;
              done   <= 1'b1;
            end else begin
              cell_index <= cell_index + 3'd1;
              calsel     <= calsel << 1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
