// seatherm real-number model

`timescale 1ns/1ps

module seatherm_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic [1:0]  OSR,
    input  logic [5:0]  TRIM,
    input  real         TEMP_C,
    output logic [14:0] COUNT,
    output logic        DONE,
    output logic        BS
);

    localparam int MAX_ROWS = 64;
    localparam real T_TRIM = 30.0;
    localparam real KELVIN = 273.15;

    // Parameters from the block runs of one corner
    string corner;
    real   vdd;
    int    temp_code;
    real   cd_ratio, cv_ratio;
    real   threshold;
    real   y_reset;
    bit    self_heating;

    // Tables, a row each: temperature (temp_c vbe dvbe vbe_heat dvbe_heat), codes at 30 C
    // (code vbe dvbe) and charge (temp_c vbe_run dvbe_run gain_db cd_step cd_slope cv_step cv_slope)
    localparam int TEMP_COLUMNS = 5;
    localparam int CODE_COLUMNS = 3;
    localparam int CHARGE_COLUMNS = 8;
    localparam int COLUMN_TEMP = 0, COLUMN_VBE = 1, COLUMN_DVBE = 2, COLUMN_HEAT_VBE = 3, COLUMN_HEAT_DVBE = 4;
    localparam int COLUMN_RUN_VBE = 1, COLUMN_RUN_DVBE = 2, COLUMN_GAIN_DB = 3, COLUMN_CD_STEP = 4, COLUMN_CD_SLOPE = 5,
                   COLUMN_CV_STEP = 6, COLUMN_CV_SLOPE = 7;

    int  temp_rows, code_rows, charge_rows;
    real temp_table   [0:MAX_ROWS*TEMP_COLUMNS-1];
    real code_table   [0:64*CODE_COLUMNS-1];
    real charge_table [0:MAX_ROWS*CHARGE_COLUMNS-1];
    real row_buffer   [0:MAX_ROWS*8-1];

    // Read the parameter file named by +seatherm_params, for the corner named by +seatherm_corner
    function automatic void fail(input string message);
        $display("seatherm_model: error: %s", message);
        $fatal(1);
    endfunction

    function automatic bit is_blank(input string line);
        string first;
        return $sscanf(line, "%s", first) < 1 || first.substr(0, 0) == "#";
    endfunction

    task automatic next_line(input int fd, input string path, output string line);
        line = "";
        do begin
            if (!$fgets(line, fd))
                fail($sformatf("%s ends before its 'end' record", path));
        end while (is_blank(line));
    endtask

    // Each row must hold exactly the table's numbers, a comment at most after them
    task automatic read_rows(input int fd, input string path, input string name, input int rows, input int columns);
        string line, rest;
        int found;
        real v0, v1, v2, v3, v4, v5, v6, v7;
        for (int row = 0; row < rows; row++) begin
            next_line(fd, path, line);
            rest = "";
            found = $sscanf(line, "%f %f %f %f %f %f %f %f %s", v0, v1, v2, v3, v4, v5, v6, v7, rest);
            if (found != columns)
                fail($sformatf("%s: row %0d of table '%s' has %0d numbers, not %0d: %s",
                               path, row + 1, name, found, columns, line));
            row_buffer[row*8+0] = v0;  row_buffer[row*8+1] = v1;
            row_buffer[row*8+2] = v2;  row_buffer[row*8+3] = v3;
            row_buffer[row*8+4] = v4;  row_buffer[row*8+5] = v5;
            row_buffer[row*8+6] = v6;  row_buffer[row*8+7] = v7;
        end
    endtask

    task automatic load(input string path, input string expected_corner);
        int fd, found, rows, version;
        string line, key, word;
        real number;
        bit seen_vdd, seen_code, seen_cd, seen_cv, seen_threshold, seen_reset, done;

        fd = $fopen(path, "r");
        if (fd == 0)
            fail($sformatf("cannot open the parameter file '%s'", path));

        next_line(fd, path, line);
        found = $sscanf(line, "%s %d", key, version);
        if (found != 2 || key != "seatherm_model_params" || version != 1)
            fail($sformatf("%s is not a seatherm parameter file of version 1", path));

        corner = "";
        temp_rows = 0;
        code_rows = 0;
        charge_rows = 0;
        {seen_vdd, seen_code, seen_cd, seen_cv, seen_threshold, seen_reset, done} = '0;
        while (!done) begin
            next_line(fd, path, line);
            found = $sscanf(line, "%s", key);
            if (key == "corner") begin
                if ($sscanf(line, "%s %s", key, word) != 2) fail($sformatf("%s: garbled corner record", path));
                corner = word;
            end else if (key == "vdd" || key == "cd_ratio" || key == "cv_ratio" ||
                         key == "comparator_threshold_v" || key == "y_reset_v") begin
                if ($sscanf(line, "%s %f", key, number) != 2)
                    fail($sformatf("%s: record '%s' has no number", path, key));
                if (key == "vdd") begin
                    vdd = number;
                    seen_vdd = 1;
                end else if (key == "cd_ratio") begin
                    cd_ratio = number;
                    seen_cd = 1;
                end else if (key == "cv_ratio") begin
                    cv_ratio = number;
                    seen_cv = 1;
                end else if (key == "comparator_threshold_v") begin
                    threshold = number;
                    seen_threshold = 1;
                end else begin
                    y_reset = number;
                    seen_reset = 1;
                end
            end else if (key == "temp_code") begin
                if ($sscanf(line, "%s %d", key, temp_code) != 2 || temp_code < 0 || temp_code > 63)
                    fail($sformatf("%s: garbled temp_code record", path));
                seen_code = 1;
            end else if (key == "temperature" || key == "codes" || key == "charge") begin
                if ($sscanf(line, "%s %d", key, rows) != 2 || rows < 0 || rows > MAX_ROWS)
                    fail($sformatf("%s: table '%s' has no row count from 0 to %0d", path, key, MAX_ROWS));
                if (key == "temperature") begin
                    read_rows(fd, path, key, rows, TEMP_COLUMNS);
                    temp_rows = rows;
                    for (int row = 0; row < rows; row++)
                        for (int column = 0; column < TEMP_COLUMNS; column++)
                            temp_table[row*TEMP_COLUMNS+column] = row_buffer[row*8+column];
                end else if (key == "codes") begin
                    if (rows != 0 && rows != 64)
                        fail($sformatf("%s: the codes table has %0d rows, not 0 or 64", path, rows));
                    read_rows(fd, path, key, rows, CODE_COLUMNS);
                    code_rows = rows;
                    for (int row = 0; row < rows; row++) begin
                        if (row_buffer[row*8] != row)
                            fail($sformatf("%s: codes row %0d holds code %g", path, row + 1, row_buffer[row*8]));
                        for (int column = 0; column < CODE_COLUMNS; column++)
                            code_table[row*CODE_COLUMNS+column] = row_buffer[row*8+column];
                    end
                end else begin
                    read_rows(fd, path, key, rows, CHARGE_COLUMNS);
                    charge_rows = rows;
                    for (int row = 0; row < rows; row++)
                        for (int column = 0; column < CHARGE_COLUMNS; column++)
                            charge_table[row*CHARGE_COLUMNS+column] = row_buffer[row*8+column];
                end
            end else if (key == "end") begin
                done = 1;
            end else begin
                fail($sformatf("%s: unknown record '%s'", path, key));
            end
        end
        $fclose(fd);

        // Check that the file is whole, sane and of this corner
        if (corner == "" || !seen_vdd || !seen_code || !seen_cd || !seen_cv || !seen_threshold || !seen_reset)
            fail($sformatf("%s lacks one of corner, vdd, temp_code, cd_ratio, cv_ratio, comparator_threshold_v, y_reset_v", path));
        if (corner != expected_corner)
            fail($sformatf("%s holds corner '%s', not '%s'", path, corner, expected_corner));
        if (temp_rows < 1)
            fail($sformatf("%s has no temperature table", path));
        if (charge_rows < 1)
            fail($sformatf("%s has no charge table", path));
        for (int row = 1; row < temp_rows; row++)
            if (temp(row, COLUMN_TEMP) <= temp(row - 1, COLUMN_TEMP))
                fail($sformatf("%s: temperature table not rising at row %0d", path, row + 1));
        for (int row = 1; row < charge_rows; row++)
            if (charge(row, COLUMN_TEMP) <= charge(row - 1, COLUMN_TEMP))
                fail($sformatf("%s: charge table not rising at row %0d", path, row + 1));
        for (int row = 0; row < temp_rows; row++)
            if (temp(row, COLUMN_VBE) <= 0.0 || temp(row, COLUMN_DVBE) <= 0.0)
                fail($sformatf("%s: temperature row %0d has no VBE or dVBE", path, row + 1));
        for (int row = 0; row < charge_rows; row++)
            if (charge(row, COLUMN_GAIN_DB) < 20.0 || charge(row, COLUMN_RUN_VBE) <= 0.0 || charge(row, COLUMN_RUN_DVBE) <= 0.0)
                fail($sformatf("%s: charge row %0d is not a working front end and OTA", path, row + 1));
    endtask

    initial begin
        string path, expected;
        int heat;
        if (!$value$plusargs("seatherm_params=%s", path))
            fail("no parameter file: give +seatherm_params=FILE");
        if (!$value$plusargs("seatherm_corner=%s", expected))
            fail("no corner: give +seatherm_corner=NAME");
        if (!$value$plusargs("seatherm_heat=%d", heat))
            heat = 0;
        self_heating = heat != 0;
        load(path, expected);
        $display("seatherm_model: %s, corner %s, %0d temperatures at code %0d, %0d codes, %0d charge rows, self-heating %s",
                 path, corner, temp_rows, temp_code, code_rows, charge_rows, self_heating ? "added" : "left out");
    end

    function automatic real temp(input int row, input int column);
        return temp_table[row*TEMP_COLUMNS+column];
    endfunction

    function automatic real charge(input int row, input int column);
        return charge_table[row*CHARGE_COLUMNS+column];
    endfunction

    function automatic real code_value(input int code, input int column);
        return code_table[code*CODE_COLUMNS+column];
    endfunction

    // Table look-up, linear in temperature between rows; a single row serves its own temperature only
    localparam bit TEMPERATURE = 1'b0, CHARGE = 1'b1;

    function automatic real entry(input bit which, input int row, input int column);
        return which == CHARGE ? charge(row, column) : temp(row, column);
    endfunction

    function automatic real lookup(input bit which, input real t, input int column);
        int rows;
        string name;
        rows = which == CHARGE ? charge_rows : temp_rows;
        name = which == CHARGE ? "charge" : "temperature";
        if (rows == 1) begin
            if (t < entry(which, 0, COLUMN_TEMP) - 0.01 || t > entry(which, 0, COLUMN_TEMP) + 0.01)
                fail($sformatf("%g C is not the %s table's only row, %g C", t, name, entry(which, 0, COLUMN_TEMP)));
            return entry(which, 0, column);
        end
        if (t < entry(which, 0, COLUMN_TEMP) - 1e-9 || t > entry(which, rows - 1, COLUMN_TEMP) + 1e-9)
            fail($sformatf("%g C lies outside the %s table, %g to %g C", t, name,
                           entry(which, 0, COLUMN_TEMP), entry(which, rows - 1, COLUMN_TEMP)));
        for (int row = 0; row < rows - 1; row++)
            if (t <= entry(which, row + 1, COLUMN_TEMP) || row == rows - 2)
                return entry(which, row, column) + (entry(which, row + 1, column) - entry(which, row, column))
                       * (t - entry(which, row, COLUMN_TEMP)) / (entry(which, row + 1, COLUMN_TEMP) - entry(which, row, COLUMN_TEMP));
        return 0.0;
    endfunction

    function automatic real from_temp(input real t, input int column);
        return lookup(TEMPERATURE, t, column);
    endfunction

    function automatic real from_charge(input real t, input int column);
        return lookup(CHARGE, t, column);
    endfunction

    // Front end at the code it is given
    // The trim scales the bank, so VBE moves by NF*kT/q*ln(ratio), in proportion to absolute
    // temperature, and dVBE by the ratio that the codes table gives at 30 C.
    function automatic real vbe(input real t, input logic [5:0] code);
        real value;
        value = from_temp(t, COLUMN_VBE);
        if (code != temp_code) begin
            if (code_rows == 0)
                fail($sformatf("code %0d asked of a file with the temperature table at code %0d and no codes table", code, temp_code));
            value += (t + KELVIN) / (T_TRIM + KELVIN) * (code_value(code, COLUMN_VBE) - code_value(temp_code, COLUMN_VBE));
        end
        if (self_heating) value += from_temp(t, COLUMN_HEAT_VBE);
        return value;
    endfunction

    function automatic real dvbe(input real t, input logic [5:0] code);
        real value;
        value = from_temp(t, COLUMN_DVBE);
        if (code != temp_code) begin
            if (code_rows == 0)
                fail($sformatf("code %0d asked of a file with the temperature table at code %0d and no codes table", code, temp_code));
            value *= code_value(code, COLUMN_DVBE) / code_value(temp_code, COLUMN_DVBE);
        end
        if (self_heating) value += from_temp(t, COLUMN_HEAT_DVBE);
        return value;
    endfunction

    // Closed-loop gain of the integrator in phase 2 with the selected capacitor on X
    function automatic real settled(input real gain_db, input real ratio);
        real gain;
        gain = 10.0 ** (gain_db / 20.0);
        return 1.0 / (1.0 + (1.0 + ratio) / gain);
    endfunction

    // Step of Y in one cycle: the signal charge at this code, plus the injection and leakage
    // that the charge runs left over the signal at their own code, plus their slope against Y
    function automatic real cd_delta(input real t, input logic [5:0] code, input real y);
        real gain, signal, residue;
        gain = settled(from_charge(t, COLUMN_GAIN_DB), cd_ratio) * cd_ratio;
        residue = from_charge(t, COLUMN_CD_STEP) - gain * from_charge(t, COLUMN_RUN_DVBE);
        signal = gain * dvbe(t, code);
        return signal + residue + from_charge(t, COLUMN_CD_SLOPE) * y;
    endfunction

    function automatic real cv_delta(input real t, input logic [5:0] code, input real y);
        real gain, signal, residue;
        gain = settled(from_charge(t, COLUMN_GAIN_DB), cv_ratio) * cv_ratio;
        residue = from_charge(t, COLUMN_CV_STEP) + gain * from_charge(t, COLUMN_RUN_VBE);
        signal = -gain * vbe(t, code);
        return signal + residue + from_charge(t, COLUMN_CV_SLOPE) * y;
    endfunction

    // Fraction of ones that the charge balance gives, at Y = VCM
    function automatic real ones_fraction(input real t, input logic [5:0] code);
        real up, down;
        up = cd_delta(t, code, 0.0);
        down = -cv_delta(t, code, 0.0);
        if (up <= 0.0 || down <= 0.0)
            fail($sformatf("at %g C, code %0d the Cd step %g V and the Cv step %g V do not balance", t, code, up, -down));
        return up / (up + down);
    endfunction

    // Controller, the RTL itself
    logic run, decision, enable;
    real  y;

    seatherm_ctrl controller (
        .CLK   (CLK),
        .RST_N (RST_N),
        .START (START),
        .OSR   (OSR),
        .D     (decision),
        .RUN   (run),
        .COUNT (COUNT),
        .DONE  (DONE),
        .BS    (BS)
    );

    // Phase 1: the enable is re-timed, then the comparator decides on Y, Y - VCM held as y
    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            enable   <= 1'b0;
            decision <= 1'b0;
            y        = y_reset;
        end else begin
            enable   <= run;
            decision <= run && (y > threshold);
            if (!run)
                y = y_reset;
        end
    end

    // Steps at the present die temperature and code, renewed only when either changes
    real  step_temp = -1.0e9;
    logic [5:0] step_code = '0;
    real  cd_zero, cd_per_volt, cv_zero, cv_per_volt;

    task automatic renew_steps;
        if (TEMP_C != step_temp || TRIM !== step_code) begin
            step_temp = TEMP_C;
            step_code = TRIM;
            cd_zero = cd_delta(TEMP_C, TRIM, 0.0);
            cv_zero = cv_delta(TEMP_C, TRIM, 0.0);
            cd_per_volt = cd_delta(TEMP_C, TRIM, 1.0) - cd_zero;
            cv_per_volt = cv_delta(TEMP_C, TRIM, 1.0) - cv_zero;
        end
    endtask

    // Phase 2: the selected capacitor moves Y
    always @(negedge CLK) begin
        if (RST_N && enable) begin
            renew_steps();
            y = y + (decision ? cv_zero + cv_per_volt * y : cd_zero + cd_per_volt * y);
        end
    end

endmodule
