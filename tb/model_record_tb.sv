// cuasdac model records

`timescale 1ns/1ps

module model_record_tb;

    // FORCED_TRIM >= 0 runs the network alone at that code, as the transistor benches do
    parameter int FORCED_TRIM = -1;

    localparam real PERIOD = 2.5;

    logic      clk = 1'b0;
    logic      din = 1'b0;
    logic      mode = 1'b0;
    logic      rst_n = 1'b1;
    logic      cal_done, cal_fail;
    logic [5:0] trim;
    real       outp, outn;

    bit        bits [$];
    string     path, wave_path, record_path, flush_text;
    integer    flush, wave_file, record_file;
    event      updated;

    // Clock as in the transistor benches: rising edges at 1.05 ns + n * 2.5 ns
    initial begin
        #1.05;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    generate
        if (FORCED_TRIM >= 0) begin : network
            cuasdac_model_core core (
                .clk (clk),
                .din (din),
                .mix (1'b0),
                .sce (1'b0),
                .pat (1'b0),
                .trim(6'(FORCED_TRIM)),
                .outp(outp),
                .outn(outn)
            );
            assign cal_done = 1'b1;
            assign cal_fail = 1'b0;
            assign trim = 6'(FORCED_TRIM);
            always @(core.updated) -> updated;
        end else begin : macro
            cuasdac_model dut (
                .clk     (clk),
                .din     (din),
                .mode    (mode),
                .rst_n   (rst_n),
                .cal_done(cal_done),
                .cal_fail(cal_fail),
                .trim    (trim),
                .outp    (outp),
                .outn    (outn)
            );
            always @(dut.core.updated) -> updated;
        end
    endgenerate

    // Read the stream, one bit a line
    task automatic read_bits(string name);
        integer fd;
        string line;
        fd = $fopen(name, "r");
        if (fd == 0) $fatal(1, "record: cannot open %s", name);
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#") continue;
            if (line[0] == "0") bits.push_back(1'b0);
            else if (line[0] == "1") bits.push_back(1'b1);
            else $fatal(1, "record: %s holds %s", name, line);
        end
        $fclose(fd);
        if (bits.size() == 0) $fatal(1, "record: %s holds no bits", name);
    endtask

    // Write both outputs at every step, as ngspice's wrdata does, with the old level 1 ps earlier
    real last_p = 0.0, last_n = 0.0;
    always @(updated) begin
        if (wave_file != 0) begin
            $fdisplay(wave_file, "%.6e %.9e %.6e %.9e", ($realtime - 0.001) * 1e-9, last_p,
                      ($realtime - 0.001) * 1e-9, last_n);
            $fdisplay(wave_file, "%.6e %.9e %.6e %.9e", $realtime * 1e-9, outp, $realtime * 1e-9, outn);
        end
        last_p = outp;
        last_n = outn;
    end

    initial begin
        if (!$value$plusargs("bits=%s", path)) $fatal(1, "record: no +bits=FILE");
        read_bits(path);
        wave_file = 0;
        record_file = 0;
        if ($value$plusargs("wave=%s", wave_path)) wave_file = $fopen(wave_path, "w");
        if ($value$plusargs("record=%s", record_path)) record_file = $fopen(record_path, "w");
        if (!$value$plusargs("flush=%d", flush)) flush = 0;
        if (!$value$plusargs("mode=%d", mode)) mode = 1'b0;

        // Pulse reset, release it at 20 ns and wait for the trim
        // The network alone starts at once with the first bit, as the stream files do.
        if (FORCED_TRIM >= 0) begin
            din = bits[0];
            rst_n = 1'b1;
        end else begin
            #1 rst_n = 1'b0;
            #19 rst_n = 1'b1;
            wait (cal_done === 1'b1);
            $display("record: cal_done at %0.1f ns, trim %0d, cal_fail %0d", $realtime, trim, cal_fail);
        end

        // Play the stream, each bit from a falling edge
        // A record sample is the output just before a falling edge, which shows the filter
        // output of two periods earlier. Samples start where all 12 taps hold stream bits
        // after the flush, so a stream of flush + 11 + N bits gives N samples.
        foreach (bits[n]) begin
            @(negedge clk);
            if (record_file != 0 && n >= flush + 13) $fdisplay(record_file, "%.9e", outp - outn);
            din = bits[n];
        end
        repeat (2) begin
            @(negedge clk);
            if (record_file != 0) $fdisplay(record_file, "%.9e", outp - outn);
        end
        if (wave_file != 0) $fclose(wave_file);
        if (record_file != 0) $fclose(record_file);
        $display("record: %0d bits played", bits.size());
        $finish;
    end

endmodule
