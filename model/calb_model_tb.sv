`timescale 1s/1ps

module calb_model_tb;
  import calb_parameters::*;

  localparam int INPUTS = 6;
  localparam int LOADS = 7;
  localparam real LIMIT = 0.5;
  localparam real VALLEY_LOW = 1.152;
  localparam real VALLEY_HIGH = 1.248;

  function automatic real input_at(int index);
    case (index)
      0: return 0.05;
      1: return 0.1;
      2: return 0.15;
      3: return 0.2;
      4: return 0.3;
      default: return 0.4;
    endcase
  endfunction

  function automatic real load_at(int index);
    case (index)
      0: return 1e-6;
      1: return 2e-6;
      2: return 5e-6;
      3: return 10e-6;
      4: return 20e-6;
      5: return 50e-6;
      default: return 100e-6;
    endcase
  endfunction

  logic start = 0;
  real efficiency [INPUTS][LOADS];
  real valley [INPUTS][LOADS];
  real reverse [INPUTS][LOADS];
  bit done [INPUTS][LOADS];
  real rise_time [2];
  real rise_valley [2];
  real rise_peak [2];
  bit risen [2];

  // efficiency map from the 1.15 V pre-charge: whole regulation cycles from the first valley to the third
  for (genvar row = 0; row < INPUTS; row++) begin : map_row
    for (genvar column = 0; column < LOADS; column++) begin : map_point
      logic en;
      real vcap, last_valley, last_reverse, e_load, e_source, e_rail;

      calb_model dut (
        .start(start), .vin(input_at(row)), .iload(load_at(column)), .vout_start(1.15),
        .en(en), .vcap(vcap), .peak(), .reverse(last_reverse), .valley(last_valley),
        .e_load(e_load), .e_source(e_source), .e_rail(e_rail)
      );

      initial begin
        real load_start, source_start, rail_start, cap_start;
        wait (start);
        @(negedge en);
        @(posedge en);
        load_start = e_load;
        source_start = e_source;
        rail_start = e_rail;
        cap_start = vcap;
        @(negedge en);
        valley[row][column] = last_valley;
        @(posedge en);
        @(posedge en);
        efficiency[row][column] = 100 * (e_load - load_start + 0.5 * c_out * (vcap * vcap - cap_start * cap_start))
                                  / (e_source - source_start + e_rail - rail_start);
        done[row][column] = 1;
      end

      // a point that never regulates still reports its reverse current
      always @(last_reverse) reverse[row][column] = last_reverse;
    end
  end

  // start-up from an empty output with the rail up, 20 uA load
  for (genvar index = 0; index < 2; index++) begin : empty
    logic en;
    real peak, last_valley;

    calb_model dut (
      .start(start), .vin(index == 0 ? 0.05 : 0.4), .iload(20e-6), .vout_start(0.0),
      .en(en), .vcap(), .peak(peak), .reverse(), .valley(last_valley), .e_load(), .e_source(), .e_rail()
    );

    initial begin
      wait (start);
      @(negedge en);
      rise_time[index] = $realtime;
      rise_peak[index] = peak;
      @(negedge en);
      rise_valley[index] = last_valley;
      risen[index] = 1;
    end
  end

  function automatic bit finished();
    for (int row = 0; row < INPUTS; row++)
      for (int column = 0; column < LOADS; column++)
        if (!done[row][column]) return 0;
    return risen[0] && risen[1];
  endfunction

  function automatic bit in_window(real value);
    return value >= VALLEY_LOW && value <= VALLEY_HIGH;
  endfunction

  initial begin
    int failures;
    real worst_reverse;
    string line;
    calb_parameters::load();
    start = 1;
    while (!finished() && $realtime < LIMIT) #(1e-3);

    failures = 0;

    // start-up
    for (int index = 0; index < 2; index++) begin
      if (!risen[index]) begin
        $display("start-up at %0.0f mV: no regulation within %0.1f s", index == 0 ? 50.0 : 400.0, LIMIT);
        failures++;
      end else begin
        $display("start-up at %0.0f mV: upper threshold at %0.2f ms, peak current %0.1f mA, valley %0.4f V",
                 index == 0 ? 50.0 : 400.0, 1e3 * rise_time[index], 1e3 * rise_peak[index], rise_valley[index]);
        if (!in_window(rise_valley[index])) failures++;
      end
    end

    // efficiency map
    $display("efficiency (%%) by input (mV, rows) and load (uA, columns); - marks no regulation");
    line = "   mV |";
    for (int column = 0; column < LOADS; column++) line = {line, $sformatf(" %6.0f", 1e6 * load_at(column))};
    $display("%s", line);
    for (int row = 0; row < INPUTS; row++) begin
      line = $sformatf(" %4.0f |", 1e3 * input_at(row));
      for (int column = 0; column < LOADS; column++) begin
        if (!done[row][column]) begin
          line = {line, "      -"};
          $display("map point %0.0f mV, %0.0f uA: no regulation", 1e3 * input_at(row), 1e6 * load_at(column));
          failures++;
        end else begin
          line = {line, $sformatf(" %6.1f", efficiency[row][column])};
          if (efficiency[row][column] <= 0 || efficiency[row][column] >= 100 || !in_window(valley[row][column])) begin
            $display("map point %0.0f mV, %0.0f uA: efficiency %0.2f %%, valley %0.4f V out of bounds",
                     1e3 * input_at(row), 1e6 * load_at(column), efficiency[row][column], valley[row][column]);
            failures++;
          end
        end
      end
      $display("%s", line);
    end

    // largest reverse current when the pfet opened, over every map point
    worst_reverse = 0;
    for (int row = 0; row < INPUTS; row++)
      for (int column = 0; column < LOADS; column++)
        if (reverse[row][column] > worst_reverse) worst_reverse = reverse[row][column];
    $display("model_reverse_ma = %0.4f", 1e3 * worst_reverse);

    // the point compared with the transistors
    if (!done[1][5]) begin
      $display("no regulation at 100 mV and 50 uA");
    end else begin
      $display("model_efficiency = %0.4f", efficiency[1][5]);
      $display("model_valley = %0.5f", valley[1][5]);
    end

    $display("model_failures = %0d", failures);
    if (failures > 0) $fatal(1, "%0d model checks failed", failures);
    $display("model checks passed");
    $finish;
  end

endmodule
