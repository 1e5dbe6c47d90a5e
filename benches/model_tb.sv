`timescale 1ns / 1ps

module iwf_adc_model_tb;

    real vdda, inp, inn;
    logic clk = 0;
    logic pd = 1;
    logic d2, d1, d0;

    iwf_adc_model dut (.*);

    initial begin
        string stimulus, codes;
        real period_ns, release_ns, edge_ns, vdiff;
        int source, sink, fields, index;

        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("codes=%s", codes)
                || !$value$plusargs("vdda=%f", vdda) || !$value$plusargs("period_ns=%f", period_ns)
                || !$value$plusargs("release_ns=%f", release_ns)) begin
            $fatal(1, "model_tb: needs +stimulus +codes +vdda +period_ns +release_ns");
        end
        source = $fopen(stimulus, "r");
        if (source == 0) $fatal(1, "model_tb: cannot open %s", stimulus);
        sink = $fopen(codes, "w");
        if (sink == 0) $fatal(1, "model_tb: cannot write %s", codes);
        inp = vdda / 2;
        inn = vdda / 2;

        fork
            begin
                #(release_ns) pd = 0;
            end

            // input set a quarter period ahead of each rising edge, code read 1 ns before the falling edge
            begin
                index = 0;
                while (!$feof(source)) begin
                    fields = $fscanf(source, "%f %f\n", edge_ns, vdiff);
                    if (fields == -1) break;
                    if (fields != 2) $fatal(1, "model_tb: %s: garbled line %0d", stimulus, index + 1);
                    if (edge_ns <= $realtime) $fatal(1, "model_tb: %s: edge %0d out of order", stimulus, index);
                    if (edge_ns - period_ns / 4 > $realtime) #(edge_ns - period_ns / 4 - $realtime);
                    inp = vdda / 2 + vdiff / 2;
                    inn = vdda / 2 - vdiff / 2;
                    #(edge_ns - $realtime) clk = 1;
                    #(period_ns / 2 - 1) $fdisplay(sink, "%0d %b%b%b", index, d2, d1, d0);
                    #1 clk = 0;
                    index++;
                end
            end
        join

        $fclose(source);
        $fclose(sink);
        $finish;
    end

endmodule
