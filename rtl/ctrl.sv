// Twilog control logic

module ctrl (
    input  logic       test,
    input  logic       range,
    input  logic [4:0] code,
    input  logic [2:0] trim,
    input  logic       flat,
    input  logic [4:0] strim,
    output logic       test_en,
    output logic       low,
    output logic       high,
    output logic [4:0] bits,
    output logic [3:1] up,
    output logic [4:1] dn,
    output logic       flat_en,
    output logic [4:0] slope
);

    int trim_value;

    // decode test mode and range
    assign test_en = test;
    assign low     = test & ~range;
    assign high    = test & range;

    // gate the DAC code
    assign bits = code & {5{test}};

    // expand the signed trim into a thermometer around 000
    always_comb begin
        trim_value = int'($signed(trim));
        for (int k = 1; k <= 3; k++)
            up[k] = trim_value >= k;
        for (int k = 1; k <= 4; k++)
            dn[k] = trim_value <= -k;
    end

    // pass the flat mode and its slope trim, both off at reset
    assign flat_en = flat;
    assign slope   = strim;

endmodule
