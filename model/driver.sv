`timescale 1ns / 1ps

// testbench around the model: a ramp, the converter bench's test sine, or the transition
// levels that the parameters give, written one line each to +out=
module driver;

  localparam real PERIOD = 100.0;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_mode = 1'b0;
  real vin = 0.0;
  logic [9:0] dout;

  yanpipe dut (.clk(clk), .rst_n(rst_n), .test_mode(test_mode), .vin(vin), .dout(dout));

  // the clock rises at period/2 + n period, as in the transistor benches
  always #(PERIOD / 2) clk = ~clk;

  string stimulus, out;
  real start, stop, inputs[$];
  integer points, mode, handle;

  function automatic string unit_name(input string prefix, input int bit_index, input int units);
    int m;
    m = units == 6 ? 2 * bit_index - 5 : bit_index - 7;
    if (m == 0) return {prefix, "_0"};
    return $sformatf("%s_%s%0d", prefix, m < 0 ? "m" : "p", m < 0 ? -m : m);
  endfunction

  // every input at which a comparator turns over: stage-1 units once, stage-2 units once in
  // each stage-1 segment that reaches their threshold, flash units once in each stage-2 segment
  task automatic levels(input integer file);
    real bound1[8], bound2[8], low, high, low2, high2, level;
    logic [5:0] d1, d2;
    bound1[0] = -10.0;
    bound1[7] = 10.0;
    bound2[0] = -10.0;
    bound2[7] = 10.0;
    for (int i = 0; i < 6; i++) begin
      bound1[i+1] = dut.sub1.trip[i];
      bound2[i+1] = dut.sub2.trip[i];
      if (i > 0 && (bound1[i+1] <= bound1[i] || bound2[i+1] <= bound2[i]))
        $fatal(1, "model: sub-adc trip points are out of order");
    end
    for (int i = 0; i < 6; i++)
      $fdisplay(file, "%s %.9f", unit_name("s1", i, 6), dut.front.input_for(dut.sub1.trip[i]));
    for (int segment = 0; segment < 7; segment++) begin
      d1 = dut.sub1.decide((bound1[segment] + bound1[segment+1]) / 2);
      for (int i = 0; i < 6; i++) begin
        level = dut.mdac1.input_for(dut.sub2.trip[i], d1);
        if (level > bound1[segment] && level <= bound1[segment+1])
          $fdisplay(file, "%s %.9f", unit_name("s2", i, 6), dut.front.input_for(level));
      end
      low = dut.mdac1.output_for(bound1[segment], d1);
      high = dut.mdac1.output_for(bound1[segment+1], d1);
      for (int inner = 0; inner < 7; inner++) begin
        low2 = bound2[inner] > low ? bound2[inner] : low;
        high2 = bound2[inner+1] < high ? bound2[inner+1] : high;
        if (low2 >= high2) continue;
        d2 = dut.sub2.decide((low2 + high2) / 2);
        for (int i = 0; i < 15; i++) begin
          level = dut.mdac2.input_for(dut.back.trip[i], d2);
          if (level > low2 && level <= high2)
            $fdisplay(file, "%s %.9f", unit_name("f", i, 15),
                      dut.front.input_for(dut.mdac1.input_for(level, d1)));
        end
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "driver: no +stimulus=ramp|sine|levels");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "driver: no +out=FILE");
    if (!$value$plusargs("test_mode=%d", mode)) mode = 0;
    test_mode = mode != 0;
    handle = $fopen(out, "w");
    if (handle == 0) $fatal(1, "driver: cannot write %s", out);

    if (stimulus == "levels") begin
      #1 levels(handle);
      $fclose(handle);
      $finish;
    end else if (stimulus == "ramp") begin
      if (!$value$plusargs("start=%f", start) || !$value$plusargs("stop=%f", stop)
          || !$value$plusargs("points=%d", points) || points < 2)
        $fatal(1, "driver: a ramp needs +start=V +stop=V +points=N");
      for (int n = 0; n < points; n++) inputs.push_back(start + (stop - start) * n / (points - 1));
    end else if (stimulus == "sine") begin
      // 64 coherent samples on bin 29 at -0.5 dBFS, the first taken 3.5 periods in
      for (int n = 0; n < 64; n++)
        inputs.push_back(2 * 0.3 * 10.0 ** (-0.5 / 20) * $sin(2 * PI * 29.0 / 64 * (3.5 + n)));
    end else begin
      $fatal(1, "driver: unknown stimulus %s", stimulus);
    end

    // reset ends 1.5 periods in; sample n is taken at the rise 3.5 + n periods in, and its
    // word is on the bus from the third rise after
    #(1.5 * PERIOD) rst_n = 1'b1;
    fork
      for (int n = 0; n < inputs.size(); n++) begin
        #(n == 0 ? 1.5 * PERIOD : PERIOD) vin = inputs[n];
      end
      begin
        #(5.25 * PERIOD);
        for (int n = 0; n < inputs.size(); n++) begin
          $fdisplay(handle, "%.9f %0d", inputs[n], dout);
          #(PERIOD);
        end
      end
    join
    $fclose(handle);
    $finish;
  end

endmodule
