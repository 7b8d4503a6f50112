// ---------------------------------------------------------------------------
// search_cases_tb.sv           trim search replayed from a case file
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module search_cases_tb;

    // ------------------------------------------------------------- settings

    localparam real CLOCK_NS      = 250.0;
    localparam int  STEP_MILLI    = 1000;
    localparam int  SEARCH_CLOCKS = 32 * 20;
    localparam int  MAX_STROBES   = 64;

    // ------------------------------------------------------------- design

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] gain_pin = 5'd0;
    logic       ph1a, ph1, ph1d, ph2, exc, stb, srch, done;
    logic [9:0] decc;
    logic [4:0] gain;

    leycal_ctrl dut (
        .clk, .rst_n, .cmp, .gain_pin,
        .ph1a, .ph1, .ph1d, .ph2, .exc, .stb,
        .decc, .gain, .srch, .done
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // ------------------------------------------------------------- channel model

    integer mismatch_milli = 0;
    integer offset_milli   = 0;
    integer noise_milli [MAX_STROBES];
    integer noise_count    = 0;
    integer strobe_index   = 0;
    integer errors         = 0;
    integer cases          = 0;
    integer residual_milli;

    // Strobes after done are not counted, so the index matches the
    // compares that the search itself takes.
    always @(posedge stb) begin
        if (rst_n === 1'b1 && done === 1'b0) begin
            residual_milli = mismatch_milli + STEP_MILLI * (512 - integer'(decc))
                           + (srch ? STEP_MILLI / 2 : 0) + offset_milli;
            if (strobe_index < noise_count)
                residual_milli = residual_milli + noise_milli[strobe_index];
            else if (strobe_index == noise_count) begin
                errors = errors + 1;
                $display("ERROR: case %0d has %0d noise values, the search takes more", cases, noise_count);
            end
            strobe_index = strobe_index + 1;
            #20 cmp = (residual_milli > 0);
        end
    end

    // ------------------------------------------------------------- case file

    localparam int MAX_FIELDS = MAX_STROBES + 2;

    integer fields [MAX_FIELDS];
    int     field_count;
    bit     fields_valid;

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // Whitespace-separated decimal integers of one line into fields; any other
    // token clears fields_valid, because atoi would read it as a number.
    task automatic split_line(input string line);
        string  token;
        string  digits;
        integer value;
        int     start;
        byte    character;

        field_count = 0;
        fields_valid = 1'b1;
        start = -1;
        for (int index = 0; index <= line.len(); index++) begin
            character = (index < line.len()) ? line[index] : " ";
            if (is_space(character)) begin
                if (start >= 0) begin
                    // Icarus atoi reads a signed token as 0, so the sign is taken off first.
                    token = line.substr(start, index - 1);
                    digits = token;
                    if (token[0] == "-" || token[0] == "+")
                        digits = token.substr(1, token.len() - 1);
                    value = digits.atoi();
                    if (token[0] == "-")
                        value = -value;
                    if (field_count < MAX_FIELDS)
                        fields[field_count] = value;
                    field_count = field_count + 1;
                    start = -1;
                end
            end else begin
                if (start < 0)
                    start = index;
                if (!is_digit(character) && !(index == start && (character == "-" || character == "+")))
                    fields_valid = 1'b0;
                if (!is_digit(character) && (index + 1 >= line.len() || !is_digit(line[index + 1])))
                    fields_valid = 1'b0;
            end
        end
    endtask

    // ------------------------------------------------------------- search

    task automatic search(output int code, output bit finished);
        int clocks;

        rst_n = 1'b0;
        cmp = 1'b0;
        strobe_index = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        clocks = 0;
        while (done !== 1'b1 && clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks = clocks + 1;
        end
        finished = (done === 1'b1);
        code = integer'(decc);
    endtask

    // ------------------------------------------------------------- cases

    initial begin : main
        string  path;
        string  line;
        integer file;
        int     code;
        bit     finished;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("ERROR: no +cases=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR: cannot open %s", path);
            $finish;
        end

        while ($fgets(line, file) > 0) begin
            split_line(line);
            if (field_count == 0)
                continue;
            if (field_count < 2 || field_count > MAX_FIELDS || !fields_valid) begin
                errors = errors + 1;
                $display("ERROR: case %0d is not a mismatch, an offset and noise values", cases);
                cases = cases + 1;
                continue;
            end

            mismatch_milli = fields[0];
            offset_milli   = fields[1];
            noise_count    = field_count - 2;
            for (int index = 0; index < noise_count; index++)
                noise_milli[index] = fields[index + 2];

            search(code, finished);
            if (!finished) begin
                errors = errors + 1;
                $display("ERROR: case %0d has no done after %0d clocks", cases, SEARCH_CLOCKS);
            end else
                $display("case %0d code %0d strobes %0d", cases, code, strobe_index);
            cases = cases + 1;
        end
        $fclose(file);

        $display("cases = %0d", cases);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
