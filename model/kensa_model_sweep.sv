// KENSA model sweep

`include "kensa_parameters.svh"

module kensa_model_sweep;

    logic [5:0] code;
    logic       range_hi;
    real        pout_dbm;
    real        idc_ma;
    real        pdc_mw;
    logic       unbiased;
    real        power [2][64];
    int         falls;

    kensa_model #(`KENSA_PARAMETERS) model (
        .code(code), .bias_en(code), .range_hi(range_hi), .active(1'b1),
        .pout_dbm(pout_dbm), .idc_ma(idc_ma), .pdc_mw(pdc_mw), .unbiased(unbiased)
    );

    initial begin
        // Print every setting of both ranges
        for (int r = 0; r < 2; r++) begin
            for (int c = 0; c < 64; c++) begin
                range_hi = r[0];
                code = c[5:0];
                #1;
                power[r][c] = pout_dbm;
                $display("setting range %0d code %0d pout_dbm %.6f idc_ma %.6f", r, c, pout_dbm, idc_ma);
            end
        end

        // Count steps within a range where power falls
        falls = 0;
        for (int r = 0; r < 2; r++)
            for (int c = 1; c < 64; c++)
                if (power[r][c] < power[r][c - 1])
                    falls++;

        $display("mono_falls = %0d", falls);
        $display("overlap_db = %.6f", power[0][63] - power[1][1]);
        $finish;
    end

endmodule
