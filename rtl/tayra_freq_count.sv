`timescale 1ps / 1ps

module tayra_freq_count #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             fb,
    input  logic             start,
    input  logic             long_window,
    output logic [WIDTH-1:0] count,
    output logic             done,
    output logic             regular
);

  // feedback domain, counted on the falling edge so that a locked edge is half a period from the sampling clock
  logic [WIDTH-1:0] fb_count;
  logic [WIDTH-1:0] fb_count_next;
  logic [WIDTH-1:0] fb_gray;

  assign fb_count_next = fb_count + WIDTH'(1);

  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end
  end

  // gray synchroniser into the reference domain
  (* async_reg = "true" *) logic [WIDTH-1:0] gray_stage;
  (* async_reg = "true" *) logic [WIDTH-1:0] gray_synced;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_stage  <= '0;
      gray_synced <= '0;
    end else begin
      gray_stage  <= fb_gray;
      gray_synced <= gray_stage;
    end
  end

  function automatic logic [WIDTH-1:0] binary_of(input logic [WIDTH-1:0] gray);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) binary_of[bit_index] = ^(gray >> bit_index);
  endfunction

  logic [WIDTH-1:0] edges;

  assign edges = binary_of(gray_synced);

  // one edge since the last reference edge, as in every update of a loop that does not slip, registered
  // because the integrator's gain schedule follows it within the same update
  logic [WIDTH-1:0] edges_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges_last <= '0;
      regular    <= 1'b1;
    end else begin
      edges_last <= edges;
      regular    <= edges - edges_last == WIDTH'(1);
    end
  end

  // windows of 64 or 256 reference cycles, back to back until the next start
  logic [WIDTH-1:0] snapshot;
  logic [7:0]       timer;
  logic [7:0]       last_cycle;

  assign last_cycle = long_window ? 8'd255 : 8'd63;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      snapshot <= '0;
      timer    <= 8'd255;
      count    <= '0;
      done     <= 1'b0;
    end else if (start) begin
      snapshot <= edges;
      timer    <= last_cycle;
      done     <= 1'b0;
    end else if (timer == 8'd0) begin
      count    <= edges - snapshot;
      snapshot <= edges;
      timer    <= last_cycle;
      done     <= 1'b1;
    end else begin
      timer <= timer - 8'd1;
      done  <= 1'b0;
    end
  end

endmodule
