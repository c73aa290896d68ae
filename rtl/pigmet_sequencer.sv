// Pigmet conversion sequencer

module pigmet_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic force_r,
  input  logic d1,
  input  logic d2,
  input  logic f1,
  input  logic f2,
  output logic sample,
  output logic xfer,
  output logic sel_p,
  output logic sel_z,
  output logic sel_n,
  output logic raw_d1,
  output logic raw_d2,
  output logic raw_f1,
  output logic raw_f2,
  output logic raw_r,
  output logic raw_first,
  output logic raw_valid
);

  localparam int unsigned CYCLES = 12;

  logic [3:0]  period;
  logic [15:0] lfsr;
  logic        pair_open_1, pair_open_2;
  logic        pair_bit_1, pair_bit_2;
  logic        primed;

  // Count periods on the rising edge
  // Reset holds the loop in track and transfer, which keep the residue within range.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period <= 4'(CYCLES);
      xfer   <= 1'b1;
    end else begin
      period <= (period == 4'(CYCLES)) ? 4'd1 : period + 4'd1;
      xfer   <= (period == 4'(CYCLES));
    end
  end

  // Choose R for a flagged decision
  // A pair per threshold: the first flag takes the LFSR bit, the second its complement,
  // so that R is balanced over every two flags at the same threshold.
  logic r_1, r_2, r_used;
  assign r_1 = test ? force_r : (pair_open_1 ? ~pair_bit_1 : lfsr[0]);
  assign r_2 = test ? force_r : (pair_open_2 ? ~pair_bit_2 : lfsr[0]);
  assign r_used = f1 ? r_1 : r_2;

  // Select the DAC level
  // Comparator 1 sits at -1/4 and comparator 2 at +1/4: S = d1 + d2 - 1, and a flag
  // replaces its own comparator's decision by R.
  logic d1_used, d2_used;
  assign d1_used = f1 ? r_1 : d1;
  assign d2_used = f2 ? r_2 : d2;

  // Register decisions and controls on the falling edge
  // The latched decisions of cycle k are valid here in period k+1, and the select
  // must be settled before phi2 of that period opens the DAC switches.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample      <= 1'b1;
      sel_p       <= 1'b0;
      sel_z       <= 1'b1;
      sel_n       <= 1'b0;
      raw_d1      <= 1'b0;
      raw_d2      <= 1'b0;
      raw_f1      <= 1'b0;
      raw_f2      <= 1'b0;
      raw_r       <= 1'b0;
      raw_first   <= 1'b0;
      raw_valid   <= 1'b0;
      lfsr        <= 16'hACE1;
      pair_open_1 <= 1'b0;
      pair_open_2 <= 1'b0;
      pair_bit_1  <= 1'b0;
      pair_bit_2  <= 1'b0;
      primed      <= 1'b0;
    end else begin
      sample <= (period == 4'(CYCLES));

      sel_p <= d1_used & d2_used;
      sel_n <= ~d1_used & ~d2_used;
      sel_z <= d1_used ^ d2_used;

      // Mark the decisions of cycle k as raw data
      // Period 2 carries cycle 1, and period 1 carries cycle 12 of the conversion before.
      primed    <= primed | (period == 4'd2);
      raw_d1    <= d1;
      raw_d2    <= d2;
      raw_f1    <= f1;
      raw_f2    <= f2;
      raw_r     <= (f1 | f2) ? r_used : 1'b0;
      raw_first <= (period == 4'd2);
      raw_valid <= primed | (period == 4'd2);

      // Advance the pairs and the LFSR
      if (f1 && !test) begin
        pair_open_1 <= ~pair_open_1;
        if (!pair_open_1) pair_bit_1 <= lfsr[0];
      end
      if (f2 && !test) begin
        pair_open_2 <= ~pair_open_2;
        if (!pair_open_2) pair_bit_2 <= lfsr[0];
      end
      if ((f1 && !pair_open_1) || (f2 && !pair_open_2))
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end
  end

endmodule
