// Control logic testbench

`timescale 1ns/10ps

module ctrl_tb;

    logic       test, range;
    logic [4:0] code;
    logic [2:0] trim;
    logic       flat;
    logic [4:0] strim;
    logic       test_en, low, high;
    logic [4:0] bits;
    logic [3:1] up;
    logic [4:1] dn;
    logic       flat_en;
    logic [4:0] slope;

    int failures = 0;
    int unknown_outputs = 0;

    ctrl dut (
        .test(test), .range(range), .code(code), .trim(trim), .flat(flat), .strim(strim),
        .test_en(test_en), .low(low), .high(high), .bits(bits), .up(up), .dn(dn),
        .flat_en(flat_en), .slope(slope)
    );

    // reference: all outputs packed as {test_en, low, high, bits, up, dn, flat_en, slope}
    function automatic logic [21:0] expected(logic [15:0] inputs);
        logic       t, r, f;
        logic [4:0] c, s;
        logic [2:0] m;
        logic [2:0] up_ref;
        logic [3:0] dn_ref;
        {t, r, c, m, f, s} = inputs;
        case (m)
            3'b000: begin up_ref = 3'b000; dn_ref = 4'b0000; end
            3'b001: begin up_ref = 3'b001; dn_ref = 4'b0000; end
            3'b010: begin up_ref = 3'b011; dn_ref = 4'b0000; end
            3'b011: begin up_ref = 3'b111; dn_ref = 4'b0000; end
            3'b111: begin up_ref = 3'b000; dn_ref = 4'b0001; end
            3'b110: begin up_ref = 3'b000; dn_ref = 4'b0011; end
            3'b101: begin up_ref = 3'b000; dn_ref = 4'b0111; end
            3'b100: begin up_ref = 3'b000; dn_ref = 4'b1111; end
            default: begin up_ref = 'x; dn_ref = 'x; end
        endcase
        return {t, t && !r, t && r, t ? c : 5'b00000, up_ref, dn_ref, f, s};
    endfunction

    function automatic logic [21:0] observed();
        return {test_en, low, high, bits, up, dn, flat_en, slope};
    endfunction

    initial begin
        logic [21:0] value;

        // reset: every input low
        {test, range, code, trim, flat, strim} = '0;
        #10;
        value = observed();
        for (int i = 0; i < 22; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                unknown_outputs++;
        if (value !== 22'b0) begin
            failures++;
            $display("ctrl_tb: reset outputs %b, expected all zero", value);
        end

        // exhaustive check of every input combination
        for (int n = 0; n < 65536; n++) begin
            {test, range, code, trim, flat, strim} = n[15:0];
            #10;
            value = observed();
            for (int i = 0; i < 22; i++)
                if (value[i] !== 1'b0 && value[i] !== 1'b1)
                    unknown_outputs++;
            if (value !== expected(n[15:0])) begin
                failures++;
                if (failures <= 10)
                    $display("ctrl_tb: inputs %b gave %b, expected %b", n[15:0], value, expected(n[15:0]));
            end
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
