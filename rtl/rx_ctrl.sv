`timescale 1ns / 1ps

module rx_ctrl (
    input  logic clkref,
    input  logic rstn,
    input  logic en,
    input  logic ring,
    input  logic overlap,
    output logic preset,
    output logic ready
);

  localparam int unsigned CountWidth = 7;
  localparam int unsigned WindowCycles = 16;
  localparam int unsigned SettleCycles = 2;
  localparam int unsigned RepeatCycles = 2;
  localparam int unsigned RingMin = 11;
  localparam int unsigned RingMax = 17;
  localparam int unsigned HalfMin = 5;
  localparam int unsigned HalfMax = 9;

  localparam logic [1:0] Preset = 2'd0;
  localparam logic [1:0] Settle = 2'd1;
  localparam logic [1:0] Check = 2'd2;

  logic en_meta;
  logic [1:0] state;
  logic [4:0] cycle;
  logic [CountWidth-1:0] ring_count, overlap_count;
  logic [CountWidth-1:0] ring_start, ring_middle, overlap_start;
  logic [CountWidth-1:0] ring_first, ring_second, ring_edges, overlap_edges;
  logic one_token;

  // edge counts in their own clock domains
  // RING and OVERLAP run as fast as CLKREF, so each is counted by its own Gray counter and
  // read through a two-flop synchroniser. A stopped clock leaves its last count readable.
  rx_ctrl_edge_count #(.Width(CountWidth)) ring_counter (
      .clock(ring),
      .rstn (rstn),
      .read_clock(clkref),
      .count(ring_count)
  );

  rx_ctrl_edge_count #(.Width(CountWidth)) overlap_counter (
      .clock(overlap),
      .rstn (rstn),
      .read_clock(clkref),
      .count(overlap_count)
  );

  // edges in the last window and in each of its halves
  // Each half is checked as well, because a window that a clock start or stop splits between
  // no token and two tokens can add up to the count of one.
  assign ring_first = ring_middle - ring_start;
  assign ring_second = ring_count - ring_middle;
  assign ring_edges = ring_count - ring_start;
  assign overlap_edges = overlap_count - overlap_start;
  assign one_token = (ring_edges >= CountWidth'(RingMin)) && (ring_edges <= CountWidth'(RingMax))
                     && (ring_first >= CountWidth'(HalfMin)) && (ring_first <= CountWidth'(HalfMax))
                     && (ring_second >= CountWidth'(HalfMin)) && (ring_second <= CountWidth'(HalfMax))
                     && (overlap_edges == '0);

  // en synchroniser, first stage
  always_ff @(posedge clkref or negedge rstn) begin
    if (!rstn) en_meta <= 1'b0;
    else en_meta <= en;
  end

  // preset, settle and check
  // The first release after reset or an EN rise comes on the first CLKREF edge that sees the
  // synchronised EN, as the whole-receiver decks expect. The synchronised counts lag two CLKREF
  // cycles, so the window opens three edges after the release and counts from one cycle after it.
  always_ff @(posedge clkref or negedge rstn) begin
    if (!rstn) begin
      state         <= Preset;
      cycle         <= '0;
      preset        <= 1'b1;
      ready         <= 1'b0;
      ring_start    <= '0;
      ring_middle   <= '0;
      overlap_start <= '0;
    end else if (!en_meta) begin
      state  <= Preset;
      cycle  <= '0;
      preset <= 1'b1;
      ready  <= 1'b0;
    end else begin
      case (state)
        Preset: begin
          if (cycle == '0) begin
            preset <= 1'b0;
            state  <= Settle;
          end else begin
            cycle <= cycle - 1'b1;
          end
        end

        Settle: begin
          if (cycle == 5'(SettleCycles)) begin
            ring_start    <= ring_count;
            overlap_start <= overlap_count;
            cycle         <= '0;
            state         <= Check;
          end else begin
            cycle <= cycle + 1'b1;
          end
        end

        Check: begin
          if (cycle == 5'(WindowCycles / 2 - 1)) ring_middle <= ring_count;
          if (cycle == 5'(WindowCycles - 1)) begin
            ring_start    <= ring_count;
            overlap_start <= overlap_count;
            if (one_token) begin
              cycle <= '0;
              ready <= 1'b1;
            end else begin
              cycle  <= 5'(RepeatCycles - 1);
              preset <= 1'b1;
              ready  <= 1'b0;
              state  <= Preset;
            end
          end else begin
            cycle <= cycle + 1'b1;
          end
        end

        default: begin
          state  <= Preset;
          cycle  <= '0;
          preset <= 1'b1;
          ready  <= 1'b0;
        end
      endcase
    end
  end

endmodule

module rx_ctrl_edge_count #(
    parameter int unsigned Width = 7
) (
    input  logic             clock,
    input  logic             rstn,
    input  logic             read_clock,
    output logic [Width-1:0] count
);

  logic [Width-1:0] gray, gray_meta, gray_sync;

  function automatic logic [Width-1:0] to_binary(input logic [Width-1:0] code);
    logic [Width-1:0] value;
    value[Width-1] = code[Width-1];
    for (int i = Width - 2; i >= 0; i--) value[i] = value[i+1] ^ code[i];
    to_binary = value;
  endfunction

  function automatic logic [Width-1:0] to_gray(input logic [Width-1:0] value);
    to_gray = value ^ (value >> 1);
  endfunction

  // gray counter
  always_ff @(posedge clock or negedge rstn) begin
    if (!rstn) gray <= '0;
    else gray <= to_gray(to_binary(gray) + 1'b1);
  end

  // two-flop synchroniser
  always_ff @(posedge read_clock or negedge rstn) begin
    if (!rstn) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  assign count = to_binary(gray_sync);

endmodule
