// ngspice's d_cosim can step back by up to one analog time step after a
// digital event, and its shim flags any step back larger than the precision.
`timescale 1ns / 100ps

module mt_cal #(
  // Both edges of ring_div are counted, 512.8 ns / (2 (7 + m) tau) in the
  // window. 131 lies between the counts of ss's code 11 (130.2) and ff's
  // code 6 (132.4) in top's windows. ff's code 6 is under 230 ps rising.
  parameter int TARGET = 131
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ring_div,
  output logic [3:0] code,
  output logic       cal,
  output logic       mute,
  output logic       done
);

  localparam int WINDOW = 32;

  typedef enum logic [1:0] {
    START,
    MEASURE,
    DRAIN,
    FINISHED
  } state_t;

  logic       gated_clk;
  logic [1:0] reset_sync;
  logic       reset_n;
  state_t     state;
  logic [5:0] tick;
  logic [1:0] step;
  logic       window;
  logic [1:0] rise_sync;
  logic       rise_last;
  logic [7:0] rise_count;
  logic [1:0] fall_sync;
  logic       fall_last;
  logic [7:0] fall_count;
  logic [8:0] ring_count;

  // clock gate
  // Every flop of the clk domain, the synchroniser included, stops after
  // done. rst_n still clears done at once, which reopens the gate.
  // Synthesis gets the kit's gating cell so that the flow times it as a
  // clock gate. Icarus runs the same latch and AND.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (!done),
    .GCLK (gated_clk)
  );
`else
  logic gate_enable;

  always_latch
    if (!clk)
      gate_enable <= !done;

  assign gated_clk = clk & gate_enable;
`endif

  // reset synchroniser
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // search sequence
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      state  <= START;
      tick   <= '0;
      step   <= 2'd3;
      window <= 1'b0;
      code   <= 4'b1000;
      cal    <= 1'b0;
      mute   <= 1'b1;
      done   <= 1'b0;
    end else begin
      case (state)
        START: begin
          cal   <= 1'b1;
          tick  <= '0;
          state <= MEASURE;
        end

        // The window opens one cycle after each code change, which the bias
        // spends settling. A window opened with the change read ff's code 6
        // about 0.3 edges lower.
        MEASURE: begin
          tick <= tick + 1'b1;
          if (tick == 6'd0)
            window <= 1'b1;
          if (tick == 6'(WINDOW))
            window <= 1'b0;

          // ring_count is read here without a synchroniser, three cycles
          // (48.1 ns) after the window closes. Each counter stops two ring_div
          // periods after the window reaches its synchroniser, so a 16 ns
          // period leaves 12.4 ns for the crossing, which the flow bounds.
          if (tick == 6'(WINDOW + 3)) begin
            tick <= '0;
            if (ring_count > TARGET)
              code[step] <= 1'b0;
            if (step != 2'd0) begin
              code[step - 2'd1] <= 1'b1;
              step <= step - 2'd1;
            end else begin
              cal   <= 1'b0;
              state <= DRAIN;
            end
          end
        end

        // one idle cycle lets the last pulse leave the line before unmuting
        DRAIN: begin
          tick <= tick + 1'b1;
          if (tick == 6'd1) begin
            mute  <= 1'b0;
            done  <= 1'b1;
            state <= FINISHED;
          end
        end

        default: ;
      endcase
    end

  // ring counters, one on each edge of ring_div
  // Each has its own two-flop synchroniser of the window. Together they count
  // every ring_div edge from the fifth after the window opens to the fourth
  // after it closes, whichever kind each edge is, so the sum is the number of
  // edges in the 32 reference cycles of the window. These flops are reset by
  // reset_n, which rst_n asserts at once. A reset held low from time zero
  // gives rst_n no edge, and ring_div is idle until cal, so with rst_n they
  // would stay unknown in simulation.
  always_ff @(posedge ring_div or negedge reset_n)
    if (!reset_n) begin
      rise_sync  <= 2'b00;
      rise_last  <= 1'b0;
      rise_count <= '0;
    end else begin
      rise_sync <= {rise_sync[0], window};
      rise_last <= rise_sync[1];
      if (rise_sync[1] && !rise_last)
        rise_count <= 8'd1;
      else if (rise_sync[1] && rise_count != 8'hff)
        rise_count <= rise_count + 1'b1;
    end

  always_ff @(negedge ring_div or negedge reset_n)
    if (!reset_n) begin
      fall_sync  <= 2'b00;
      fall_last  <= 1'b0;
      fall_count <= '0;
    end else begin
      fall_sync <= {fall_sync[0], window};
      fall_last <= fall_sync[1];
      if (fall_sync[1] && !fall_last)
        fall_count <= 8'd1;
      else if (fall_sync[1] && fall_count != 8'hff)
        fall_count <= fall_count + 1'b1;
    end

  assign ring_count = rise_count + fall_count;

endmodule
