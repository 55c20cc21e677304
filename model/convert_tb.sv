// seatherm model conversions

`timescale 1ns/1ps

module convert_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [1:0]  osr = 2'd0;
    logic [5:0]  trim = 6'b100000;
    real         temp_c = 27.0;
    logic [14:0] count;
    logic        done, bs;

    seatherm_model dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .OSR(osr), .TRIM(trim),
        .TEMP_C(temp_c), .COUNT(count), .DONE(done), .BS(bs)
    );

    // 1 MHz clock, rising at every whole microsecond
    always #500 clk = ~clk;

    // Run each line of +jobs=FILE: temperature in C, trim code, OSR setting
    initial begin
        string path, line;
        int fd, found, code, setting, cycles, jobs;
        real temperature;

        if (!$value$plusargs("jobs=%s", path)) begin
            $display("convert_tb: error: give +jobs=FILE");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("convert_tb: error: cannot open %s", path);
            $fatal(1);
        end

        // Assert the reset with an edge, so that every flip-flop sees it
        #1 rst_n = 1'b0;
        #300 rst_n = 1'b1;
        jobs = 0;
        while ($fgets(line, fd)) begin
            found = $sscanf(line, "%f %d %d", temperature, code, setting);
            if (found <= 0) continue;
            if (found != 3 || code < 0 || code > 63 || setting < 0 || setting > 3) begin
                $display("convert_tb: error: garbled job '%s'", line);
                $fatal(1);
            end

            // Set the die while idle, then START as the transistor bench gives it
            temp_c = temperature;
            trim = code[5:0];
            osr = setting[1:0];
            @(posedge clk) #700 start = 1'b1;
            @(posedge clk) @(posedge clk) #700 start = 1'b0;
            @(posedge done);
            cycles = 128 << (setting == 0 ? 0 : 2*setting + 1);
            $display("conversion temp_c = %.3f code = %0d cycles = %0d count = %0d fraction = %.9f",
                     temperature, code, cycles, count, dut.ones_fraction(temperature, code[5:0]));
            jobs++;
            @(posedge clk);
        end
        $fclose(fd);
        $display("convert_tb: %0d conversions", jobs);
        $finish;
    end

endmodule
