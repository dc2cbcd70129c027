// model load current under a sine input
`timescale 1ns/1ps

module model_thd;
`include "model_harness.svh"

  real amplitude;
  real frequency;
  real step_ns;
  real sample_ns;
  int samples;
  int periods;

  // Step the input half a model step after the model, so the two never race,
  // and sample whole periods after 10 us and one period of settling.
  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency) ||
        !$value$plusargs("samples=%d", samples) || !$value$plusargs("periods=%d", periods)) begin
      $display("error: give +amplitude=A +frequency=HZ +samples=N +periods=N");
      $finish;
    end
    step_ns = model.TIME_STEP * 1e9;
    sample_ns = 1e9 / frequency / samples;
    fork
      begin
        #(step_ns / 2.0);
        forever begin
          y = vmid + amplitude * model.X_RESISTANCE * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9);
          #(step_ns);
        end
      end
      begin
        #(10000.0 + 1e9 / frequency + step_ns / 4.0);
        $display("thd_case %.6e %.6e %0d %0d", amplitude, frequency, samples, periods);
        for (int sample = 0; sample < samples * periods; sample++) begin
          $display("sample %.9e", i_load);
          #(sample_ns);
        end
        $finish;
      end
    join
  end
endmodule
