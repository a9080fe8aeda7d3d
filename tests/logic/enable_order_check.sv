// =============================================================================
// enable_order_check.sv   Ring enable order monitor
// =============================================================================

`timescale 1ns / 1fs

module enable_order_check (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [2:0] en1,
  input  logic [2:0] en2,
  input  logic [2:0] seg1,
  input  logic [2:0] seg2,
  input  logic [2:0] seg3,
  input  logic [4:0] trim,
  input  logic [7:0] join_wait
);

  int          violations = 0;
  int          en1_age [3];
  int          en2_age [3];
  int          idle_age [3];
  logic [2:0]  last_en1, last_en2;
  logic [8:0]  last_drive;
  logic [4:0]  last_trim;
  bit          started = 0;

  function automatic int weight(input logic [2:0] segments);
    return 4 * segments[0] + 2 * segments[1] + 6 * segments[2];
  endfunction

  task automatic report(input string what, input int ring);
    violations++;
    if (violations <= 20)
      $display("order: %s, ring %0d, at %0.1f ns", what, ring + 1, $realtime);
  endtask

  // Outputs change on REF edges and are read between them.
  always @(negedge ref_clk) begin
    logic [8:0] drive;
    drive = {seg3, seg2, seg1};

    if (!rst_n)
      started = 0;
    else if (!started) begin
      started = 1;
      for (int ring = 0; ring < 3; ring++) begin
        en1_age[ring]  = en1[ring] ? 1 : 0;
        en2_age[ring]  = en2[ring] ? 1 : 0;
        idle_age[ring] = drive[3*ring +: 3] == 0 ? 1 : 0;
      end
    end else begin
      if (weight(seg1) + weight(seg2) + weight(seg3) != 12)
        report("total drive is not 12", 0);
      if (trim != last_trim && drive == last_drive)
        report("trim moved without a drive step", 0);

      for (int ring = 0; ring < 3; ring++) begin
        logic [2:0] segments;
        segments = drive[3*ring +: 3];

        if (en2[ring] && !en1[ring])
          report("EN2 high with EN1 low", ring);
        if (segments != 0 && !en2[ring])
          report("segments on with EN2 low", ring);
        if (en2[ring] && !last_en2[ring] && en1_age[ring] < 1)
          report("EN2 rose with EN1", ring);
        if (segments != 0 && last_drive[3*ring +: 3] == 0 && en2_age[ring] != join_wait)
          report("drive step not join_wait cycles after EN2", ring);
        if (!en2[ring] && last_en2[ring] && idle_age[ring] != join_wait)
          report("EN2 fell not join_wait cycles after the drive step", ring);
        if (!en1[ring] && last_en1[ring] && en2_age[ring] != 0)
          report("EN1 fell with EN2", ring);

        en1_age[ring]  = en1[ring] ? en1_age[ring] + 1 : 0;
        en2_age[ring]  = en2[ring] ? en2_age[ring] + 1 : 0;
        idle_age[ring] = segments == 0 ? idle_age[ring] + 1 : 0;
      end
    end

    last_en1   = en1;
    last_en2   = en2;
    last_drive = drive;
    last_trim  = trim;
  end

endmodule
