`timescale 1ns / 1ps

module health_tb;
  import ulumap_health_cutoffs::*;

  localparam int Units = 4;
  localparam int Plain = 0;
  localparam int Coincident = 1;
  localparam int Pulse = 2;
  localparam int LateEnable = 3;

  localparam int ModelBits = 20 * Window;
  localparam int StreamBits = 32768;
  localparam int ReleaseEdges = 2;
  localparam int ReadyEdge = ReleaseEdges + Window;

  // one monitor for each power-up sequence
  logic [Units-1:0] clk;
  logic [Units-1:0] rst_n;
  logic [Units-1:0] en;
  logic [Units-1:0] bit_in;
  wire  [Units-1:0] alarm;
  wire  [Units-1:0] ready;

  logic [Units-1:0] reset_seen = '0;
  int               reset_unknowns = 0;

  for (genvar u = 0; u < Units; u++) begin : unit
    ulumap_health dut (
      .clk   (clk[u]),
      .rst_n (rst_n[u]),
      .en    (en[u]),
      .bit_in(bit_in[u]),
      .alarm (alarm[u]),
      .ready (ready[u])
    );

    // reset test
    // Outputs are sampled 1 ns after every input change, once rst_n or en has been low.
    always @(clk[u] or rst_n[u] or en[u] or bit_in[u]) begin
      if ((rst_n[u] & en[u]) === 1'b0) reset_seen[u] = 1'b1;
      #1;
      if (reset_seen[u]) reset_unknowns += int'($isunknown(alarm[u])) + int'($isunknown(ready[u]));
    end
  end

  // model stream
  logic model [0:ModelBits-1];

  initial begin
    $readmemb("tests/cases/health_model_bits.txt", model);
    for (int i = 0; i < ModelBits; i++)
      if ($isunknown(model[i])) $fatal(1, "tests/cases/health_model_bits.txt holds fewer than %0d bits", ModelBits);
  end

  // checks
  int failures = 0;

  task automatic miss(input string text);
    $display("miss: %s", text);
    failures++;
  endtask

  function automatic string edge_text(input int number);
    if (number == 0) return "never";
    return $sformatf("edge %0d", number);
  endfunction

  task automatic expect_edge(input string what, input int got, input int want);
    if (got != want) miss($sformatf("%s at %s, expected %s", what, edge_text(got), edge_text(want)));
  endtask

  task automatic expect_outputs(input int u, input logic alarm_value, input logic ready_value, input string where);
    if (alarm[u] !== alarm_value || ready[u] !== ready_value)
      miss($sformatf("%s: alarm %b and ready %b, expected %b and %b", where, alarm[u], ready[u], alarm_value, ready_value));
  endtask

  // edge watch
  // Edges are counted from the release of the unit under test and output changes are
  // recorded by the first edge after which they are seen (0 for never).
  int   edges;
  int   alarm_rise;
  int   alarm_fall;
  int   ready_rise;
  int   ready_fall;
  int   unknown_edges;
  logic alarm_last;
  logic ready_last;

  logic stream [0:StreamBits-1];
  int   taken;

  task automatic watch(input int u);
    edges = 0;
    alarm_rise = 0;
    alarm_fall = 0;
    ready_rise = 0;
    ready_fall = 0;
    unknown_edges = 0;
    alarm_last = alarm[u];
    ready_last = ready[u];
    taken = 0;
  endtask

  task automatic expect_known(input string where);
    if (unknown_edges != 0) miss($sformatf("%s: outputs unknown after %0d edges", where, unknown_edges));
  endtask

  // drive
  // Every tick is entered 20 ns after a rising edge or with clk low, and returns 20 ns after its
  // own rising edge. bit_in changes on entry, as HD has settled by then.
  task automatic rise(input int u);
    clk[u] = 1'b1;
    #20;
    edges++;
    if ($isunknown({alarm[u], ready[u]})) begin
      unknown_edges++;
    end else begin
      if (alarm[u] && !alarm_last && alarm_rise == 0) alarm_rise = edges;
      if (!alarm[u] && alarm_last && alarm_fall == 0) alarm_fall = edges;
      if (ready[u] && !ready_last && ready_rise == 0) ready_rise = edges;
      if (!ready[u] && ready_last && ready_fall == 0) ready_fall = edges;
    end
    alarm_last = alarm[u];
    ready_last = ready[u];
  endtask

  task automatic tick(input int u, input logic value);
    bit_in[u] = value;
    #80 clk[u] = 1'b0;
    #100 rise(u);
  endtask

  task automatic feed(input int u, input logic value);
    if (taken >= StreamBits) $fatal(1, "stream record full");
    tick(u, value);
    stream[taken] = value;
    taken++;
  endtask

  task automatic feed_model(input int u, input int first, input int count);
    for (int i = 0; i < count; i++) feed(u, model[(first + i) % ModelBits]);
  endtask

  task automatic power_up(input int u, input logic rst_n_value, input logic en_value);
    clk[u] = 1'b0;
    bit_in[u] = 1'b0;
    rst_n[u] = rst_n_value;
    en[u] = en_value;
    #20;
  endtask

  task automatic release_edges(input int u);
    repeat (ReleaseEdges) tick(u, 1'b0);
  endtask

  // en low clears ALARM and READY at once, then a new start
  task automatic clear_by_enable(input int u, input string where);
    en[u] = 1'b0;
    fork
      tick(u, 1'b0);
      #50 expect_outputs(u, 1'b0, 1'b0, {where, ": en low"});
    join
    repeat (2) tick(u, 1'b0);
    en[u] = 1'b1;
    watch(u);
    release_edges(u);
  endtask

  // rules
  // The bit number (from 1) at which either test first fails on the recorded stream, or 0.
  task automatic rule_failure(output int failure, output bit by_proportion);
    int   run = 0;
    int   count = 0;
    logic reference = 1'b0;

    failure = 0;
    by_proportion = 1'b0;
    for (int i = 0; i < taken && failure == 0; i++) begin
      run = (i > 0 && stream[i] == stream[i-1]) ? run + 1 : 1;
      if (i % Window == 0) begin
        reference = stream[i];
        count = 0;
      end
      if (stream[i] == reference) count++;
      if (run >= RepetitionCutoff || count >= ProportionCutoff) begin
        failure = i + 1;
        by_proportion = run < RepetitionCutoff;
      end
    end
  endtask

  // a stream that passes both tests: no alarm, READY with the 1024th bit and kept
  task automatic expect_healthy(input string name);
    int failure;
    bit by_proportion;

    rule_failure(failure, by_proportion);
    if (failure != 0) miss($sformatf("%s: the stream fails the rules at bit %0d", name, failure));
    expect_edge({name, ": alarm rise"}, alarm_rise, 0);
    expect_edge({name, ": ready rise"}, ready_rise, ReadyEdge);
    expect_edge({name, ": ready fall"}, ready_fall, 0);
    expect_known(name);
  endtask

  // period 6, 853 or 854 ones in every window of 1024
  function automatic logic past_bit(input int index);
    return index % 6 != 5;
  endfunction

  // period 1024, 852 ones in every window of 1024 (one fewer than the cutoff)
  function automatic logic inside_bit(input int index);
    int position = index % Window;
    return (position + 1) * (ProportionCutoff - 1) / Window != position * (ProportionCutoff - 1) / Window;
  endfunction

  initial begin
    int  failure;
    bit  by_proportion;
    int  window_start;
    string name;

    clk = 'x;
    rst_n = 'x;
    en = 'x;
    bit_in = 'x;
    #100;

    // a: power-up, preset, model stream
    power_up(Plain, 1'b0, 1'b0);
    #1000 en[Plain] = 1'b1;
    #50 expect_outputs(Plain, 1'b0, 1'b0, "case a: preset");
    #2000 rst_n[Plain] = 1'b1;
    watch(Plain);
    release_edges(Plain);
    feed_model(Plain, 0, ModelBits);
    expect_healthy("case a");

    // b: stuck bits after a healthy start
    for (int value = 0; value < 2; value++) begin
      name = $sformatf("case b stuck-at-%0d", value);
      clear_by_enable(Plain, name);
      feed_model(Plain, (1 + value) * Window, Window);
      repeat (2 * RepetitionCutoff) feed(Plain, value[0]);
      rule_failure(failure, by_proportion);
      if (failure == 0 || by_proportion) miss($sformatf("%s: the stream is not a repetition failure by the rules", name));
      expect_edge({name, ": alarm rise"}, alarm_rise, ReleaseEdges + failure);
      expect_edge({name, ": ready rise"}, ready_rise, ReadyEdge);
      expect_edge({name, ": ready fall"}, ready_fall, ReleaseEdges + failure);
      expect_known(name);
    end

    // c: bias just inside the proportion cutoff, from the start-up window on
    clear_by_enable(Plain, "case c inside");
    for (int i = 0; i < 5 * Window; i++) feed(Plain, inside_bit(i + 300));
    expect_healthy("case c inside");

    // c: bias past the proportion cutoff
    // The pattern starts so that the first whole window has the zero as its reference, and the
    // second whole window must alarm.
    clear_by_enable(Plain, "case c past");
    feed_model(Plain, 3 * Window, Window + 539);
    window_start = 2 * Window;
    for (int i = 0; taken < window_start + 2 * Window + 100; i++) feed(Plain, past_bit(i));
    rule_failure(failure, by_proportion);
    if (failure == 0 || !by_proportion) miss("case c past: the stream is not a proportion failure by the rules");
    if (alarm_rise == 0 || alarm_rise - ReleaseEdges > window_start + 2 * Window)
      miss($sformatf("case c past: alarm at %s, not within two windows", edge_text(alarm_rise)));
    expect_edge("case c past: alarm rise", alarm_rise, ReleaseEdges + failure);
    expect_edge("case c past: ready rise", ready_rise, ReadyEdge);
    expect_edge("case c past: ready fall", ready_fall, ReleaseEdges + failure);
    expect_known("case c past");

    // d: clock stop with ALARM set
    #80 clk[Plain] = 1'b0;
    #2000 rst_n[Plain] = 1'b0;
    #50 expect_outputs(Plain, 1'b1, 1'b0, "case d: RUND low");
    #1000 rst_n[Plain] = 1'b1;
    watch(Plain);
    release_edges(Plain);
    feed_model(Plain, 5 * Window, Window + 500);
    expect_edge("case d restart: alarm fall", alarm_fall, 0);
    expect_edge("case d restart: ready rise", ready_rise, 0);
    expect_outputs(Plain, 1'b1, 1'b0, "case d restart");
    expect_known("case d restart");

    clear_by_enable(Plain, "case d");
    feed_model(Plain, 7 * Window, Window + 20);
    expect_edge("case d after en: alarm rise", alarm_rise, 0);
    expect_edge("case d after en: ready rise", ready_rise, ReadyEdge);
    expect_known("case d after en");

    // e: release at the first rising edge
    // rst_n and clk rise in the same time step, so the first edge may or may not count as a
    // release edge. READY is allowed one edge later for that, never earlier.
    power_up(Coincident, 1'b0, 1'b0);
    #1000 en[Coincident] = 1'b1;
    #2160;
    watch(Coincident);
    rst_n[Coincident] = 1'b1;
    rise(Coincident);
    for (int i = 0; i < 2 * Window; i++) tick(Coincident, model[8 * Window + i]);
    expect_edge("case e: alarm rise", alarm_rise, 0);
    if (ready_rise != ReadyEdge && ready_rise != ReadyEdge + 1)
      miss($sformatf("case e: ready rise at %s, expected edge %0d or %0d", edge_text(ready_rise), ReadyEdge, ReadyEdge + 1));
    expect_edge("case e: ready fall", ready_fall, 0);
    expect_known("case e");

    // f: short en pulse at power-up with STB already running
    power_up(Pulse, 1'b1, 1'b0);
    fork
      tick(Pulse, 1'b0);
      begin
        #50 expect_outputs(Pulse, 1'b0, 1'b0, "case f: en pulse");
        #50 en[Pulse] = 1'b1;
        watch(Pulse);
      end
    join
    tick(Pulse, 1'b0);
    feed_model(Pulse, 10 * Window, Window + 100);
    expect_edge("case f: alarm rise", alarm_rise, 0);
    expect_edge("case f: ready rise", ready_rise, ReadyEdge);
    expect_edge("case f: ready fall", ready_fall, 0);
    expect_known("case f");

    // g: en low for a while with STB running
    power_up(LateEnable, 1'b1, 1'b0);
    watch(LateEnable);
    for (int i = 0; i < 20; i++) tick(LateEnable, model[12 * Window + i]);
    expect_edge("case g en low: alarm rise", alarm_rise, 0);
    expect_edge("case g en low: ready rise", ready_rise, 0);
    expect_outputs(LateEnable, 1'b0, 1'b0, "case g en low");
    expect_known("case g en low");

    en[LateEnable] = 1'b1;
    watch(LateEnable);
    release_edges(LateEnable);
    feed_model(LateEnable, 12 * Window + 20, Window + 100);
    expect_edge("case g: alarm rise", alarm_rise, 0);
    expect_edge("case g: ready rise", ready_rise, ReadyEdge);
    expect_edge("case g: ready fall", ready_fall, 0);
    expect_known("case g");

    #100;
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
