`timescale 1ns / 1ps

module iwf_adc_model (
    input  real  inp,
    input  real  inn,
    input  real  vdda,
    input  logic clk,
    input  logic pd,
    output logic d2,
    output logic d1,
    output logic d0
);

    localparam int COUNT = 11;

    string names[COUNT];
    real value[COUNT];
    bit found[COUNT];
    real offset[1:7];
    real tcq_ns, twake_ns, noise;
    integer seed;
    bit loaded = 0;

    realtime released = 0;
    int epoch = 0;
    int th_epoch = 0;
    logic [7:1] th = 'x;
    logic [7:1] decided;
    logic [7:1] seen;

    // parameters
    function automatic int slot(string name);
        for (int index = 0; index < COUNT; index++) begin
            if (names[index] == name) return index;
        end
        return -1;
    endfunction

    function automatic real given(string path, string name);
        if (!found[slot(name)]) $fatal(1, "iwf_adc_model: %s: '%s' is missing", path, name);
        return value[slot(name)];
    endfunction

    initial begin
        string path, name;
        real number;
        int file, fields;

        names = '{"offset1", "offset2", "offset3", "offset4", "offset5", "offset6", "offset7",
                  "tcq", "twake", "noise", "seed"};

        if (!$value$plusargs("iwf_params=%s", path)) $fatal(1, "iwf_adc_model: no +iwf_params=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "iwf_adc_model: cannot open %s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %f\n", name, number);
            if (fields == -1) break;
            if (fields != 2) $fatal(1, "iwf_adc_model: %s: no value after '%s'", path, name);
            if (slot(name) < 0) $fatal(1, "iwf_adc_model: %s: unknown parameter '%s'", path, name);
            if (found[slot(name)]) $fatal(1, "iwf_adc_model: %s: '%s' given twice", path, name);
            value[slot(name)] = number;
            found[slot(name)] = 1;
        end
        $fclose(file);

        for (int k = 1; k <= 7; k++) offset[k] = given(path, $sformatf("offset%0d", k));
        tcq_ns = given(path, "tcq") * 1e9;
        twake_ns = given(path, "twake") * 1e9;
        noise = given(path, "noise");
        seed = integer'(given(path, "seed"));
        if (tcq_ns < 0 || twake_ns < 0 || noise < 0) $fatal(1, "iwf_adc_model: %s: negative tcq, twake or noise", path);
        if (real'(seed) != given(path, "seed")) $fatal(1, "iwf_adc_model: %s: seed is not an integer", path);
        loaded = 1;
    end

    // power-down
    always @(posedge pd) epoch++;
    always @(negedge pd) released = $realtime;

    // comparators
    function automatic real draw();
        if (noise == 0) return 0;
        return noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    always @(posedge clk) begin
        for (int k = 1; k <= 7; k++) begin
            if (!loaded || pd !== 1'b0 || $realtime < released + twake_ns) begin
                decided[k] = 1'bx;
            end else begin
                decided[k] = inp - inn + draw() > (k - 4) * vdda / 16 + offset[k];
            end
        end
        th <= #(tcq_ns) decided;
        th_epoch <= #(tcq_ns) epoch;
    end

    // a decision taken before the last power-down is never shown
    assign seen = (pd === 1'b0 && th_epoch == epoch) ? th : 'x;

    // decoder
    assign d2 = seen[4];
    assign d1 = d2 ? seen[6] : seen[2];
    assign d0 = d1 ? (d2 ? seen[7] : seen[3]) : (d2 ? seen[5] : seen[1]);

endmodule
