// ============================================================================
// el_cal.sv  Offset calibration, retention and READY control
// ============================================================================

module el_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       recal,
  input  logic       comp,
  output logic       pd,
  output logic       cal,
  output logic [4:0] trim,
  output logic       ready
);

  // Edge count within a search: E1 reads 1, the final code is set at E20
  localparam logic [4:0] LAST_EDGE = 5'd20;

  logic       rst_stage_n;
  logic       rst_sync_n;

  logic       valid;
  logic       running;
  logic [4:0] edge_count;
  logic [1:0] votes;

  logic       start;
  logic       vote_edge;
  logic       decide_edge;
  logic       majority;
  logic [2:0] quarter;
  logic [1:0] bit_index;

  // ==========================================================================
  // Reset release
  // ==========================================================================

  // rst_n clears both flops and the state at once. Its release reaches the
  // state at the second rising edge after it, so every state flop leaves
  // reset on one timed edge wherever rst_n rises against clk, and the third
  // edge is the first that can start a search.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_stage_n <= 1'b0;
      rst_sync_n  <= 1'b0;
    end else begin
      rst_stage_n <= 1'b1;
      rst_sync_n  <= rst_stage_n;
    end
  end

  // ==========================================================================
  // Step decoding
  // ==========================================================================

  assign start       = en && !valid && !running;
  assign vote_edge   = running && (edge_count[1:0] == 2'd2 || edge_count[1:0] == 2'd3);
  assign decide_edge = running && edge_count[1:0] == 2'd0 && edge_count != 5'd0;
  assign majority    = (votes[1] & votes[0]) | (votes[1] & comp) | (votes[0] & comp);

  // Magnitude bit decided at E8 (M3), E12 (M2), E16 (M1) and E20 (M0)
  assign quarter = edge_count[4:2];

  always_comb begin
    case (quarter)
      3'd2:    bit_index = 2'd3;
      3'd3:    bit_index = 2'd2;
      3'd4:    bit_index = 2'd1;
      default: bit_index = 2'd0;
    endcase
  end

  // ==========================================================================
  // Search, retention and power-down
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      pd         <= 1'b1;
      cal        <= 1'b0;
      trim       <= 5'd0;
      ready      <= 1'b0;
      valid      <= 1'b0;
      running    <= 1'b0;
      edge_count <= 5'd0;
      votes      <= 2'd0;
    end else begin
      ready <= en && valid && !pd && !cal;

      if (!en) begin
        // A search cut short leaves no code behind
        pd <= 1'b1;
        if (running) begin
          cal        <= 1'b0;
          trim       <= 5'd0;
          running    <= 1'b0;
          edge_count <= 5'd0;
        end
      end else if (start) begin
        pd         <= 1'b0;
        cal        <= 1'b1;
        trim       <= 5'd0;
        running    <= 1'b1;
        edge_count <= 5'd1;
      end else if (running) begin
        edge_count <= edge_count + 5'd1;

        if (vote_edge)
          votes <= {votes[0], comp};

        if (decide_edge) begin
          if (edge_count == 5'd4) begin
            trim[4] <= majority;
            trim[3] <= 1'b1;
          end else begin
            trim[bit_index] <= (majority == trim[4]);
            if (bit_index != 2'd0)
              trim[bit_index - 2'd1] <= 1'b1;
          end

          if (edge_count == LAST_EDGE) begin
            cal        <= 1'b0;
            valid      <= 1'b1;
            running    <= 1'b0;
            edge_count <= 5'd0;
          end
        end
      end else begin
        pd <= 1'b0;
      end

      // A renewal request drops the retained code outside a search
      if (recal && !running) begin
        valid <= 1'b0;
        ready <= 1'b0;
      end
    end
  end

endmodule
