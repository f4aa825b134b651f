module ulumap_health
  import ulumap_health_cutoffs::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic bit_in,
  output logic alarm,
  output logic ready
);

  localparam int RunWidth = $clog2(RepetitionCutoff + 1);
  localparam int CountWidth = $clog2(Window + 1);
  localparam int PositionWidth = $clog2(Window);

  // reset and clear release
  // Both resets assert at once and are released through two flip-flops, so the first STB edge
  // after RUND or END rises never meets a register leaving reset.
  logic       tests_reset_n;
  logic       clear_n;
  logic [1:0] tests_release;
  logic [1:0] clear_release;

  assign tests_reset_n = rst_n & en;

  always_ff @(posedge clk or negedge tests_reset_n) begin
    if (!tests_reset_n) tests_release <= 2'b00;
    else                tests_release <= {tests_release[0], 1'b1};
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) clear_release <= 2'b00;
    else     clear_release <= {clear_release[0], 1'b1};
  end

  logic running;
  assign running = tests_release[1];
  assign clear_n = clear_release[1];

  // repetition count
  logic                last_bit;
  logic                first_bit;
  logic [RunWidth-1:0] run_length;
  logic [RunWidth-1:0] run_next;

  always_comb begin
    if (first_bit || bit_in != last_bit)               run_next = RunWidth'(1);
    else if (run_length < RunWidth'(RepetitionCutoff)) run_next = run_length + 1'b1;
    else                                               run_next = run_length;
  end

  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      first_bit  <= 1'b1;
      last_bit   <= 1'b0;
      run_length <= '0;
    end else begin
      first_bit  <= 1'b0;
      last_bit   <= bit_in;
      run_length <= run_next;
    end
  end

  // adaptive proportion
  logic [PositionWidth-1:0] position;
  logic                     reference;
  logic [CountWidth-1:0]    match_count;
  logic [CountWidth-1:0]    count_next;

  always_comb begin
    if (position == '0)                                                         count_next = CountWidth'(1);
    else if (bit_in == reference && match_count < CountWidth'(ProportionCutoff)) count_next = match_count + 1'b1;
    else                                                                         count_next = match_count;
  end

  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      position    <= '0;
      reference   <= 1'b0;
      match_count <= '0;
    end else begin
      position    <= position + 1'b1;
      match_count <= count_next;
      if (position == '0) reference <= bit_in;
    end
  end

  logic fail;
  assign fail = run_next >= RunWidth'(RepetitionCutoff) || count_next >= CountWidth'(ProportionCutoff);

  // start-up test
  // The first window is the start-up test. READY is its pass, so a held ALARM keeps READY low
  // after RUND has reset the tests.
  logic started;

  always_ff @(posedge clk or negedge running) begin
    if (!running)            started <= 1'b0;
    else if (position == '1) started <= 1'b1;
  end

  // sticky alarm, cleared by en alone
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)             alarm <= 1'b0;
    else if (running && fail) alarm <= 1'b1;
  end

  assign ready = started & ~alarm;

endmodule
