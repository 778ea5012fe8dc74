`timescale 1ns / 1ps

module rx_ctrl #(
    parameter int unsigned HoldCycles = 0
) (
    input  logic clkref,
    input  logic rstn,
    input  logic en,
    input  logic ring,
    output logic preset,
    output logic ready
);

  localparam int unsigned CountWidth = (HoldCycles > 0) ? $clog2(HoldCycles + 1) : 1;

  logic en_meta;
  logic [CountWidth-1:0] count;

  // en synchroniser, first stage
  always_ff @(posedge clkref or negedge rstn) begin
    if (!rstn) en_meta <= 1'b0;
    else en_meta <= en;
  end

  // preset hold, second stage
  // PRESET is released HoldCycles CLKREF cycles after the synchronised EN is seen, and raised
  // again at once when EN falls, so every EN rise presets the ring.
  always_ff @(posedge clkref or negedge rstn) begin
    if (!rstn) begin
      count  <= '0;
      preset <= 1'b1;
      ready  <= 1'b0;
    end else if (!en_meta) begin
      count  <= '0;
      preset <= 1'b1;
      ready  <= 1'b0;
    end else if (count != CountWidth'(HoldCycles)) begin
      count <= count + 1'b1;
    end else begin
      preset <= 1'b0;
      ready  <= 1'b1;
    end
  end

  // ring is read once the token check is added
  logic unused_ring;
  assign unused_ring = ring;

endmodule
