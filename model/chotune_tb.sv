// Self-checking testbench of the model: tones at each centre, a band change, pin states
`timescale 1fs / 1fs

module chotune_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real SAMPLE_HZ = 100.0e9;
    localparam int HALF_PERIOD_FS = 5000;

    // centres on whole 10 MHz bins, so 10000 samples hold whole cycles
    localparam real GAIN_2G4 = 4.0, CENTRE_2G4_HZ = 2.5e9;
    localparam real GAIN_3G5 = 5.0, CENTRE_3G5_HZ = 3.45e9;
    localparam real GAIN_5G2 = 3.0, CENTRE_5G2_HZ = 5.0e9;
    localparam real GAIN_5G2_ALT = 3.5, CENTRE_5G2_ALT_HZ = 5.1e9;
    localparam real CUBIC_2G4 = -0.5;
    localparam real CUBIC_OUT = -0.02;

    logic sample_clk = 1'b0;
    logic band0, band1;
    real rf_in = 0.0;
    real rf_out;
    logic band_unknown;
    int failures = 0;

    chotune #(
        .SAMPLE_HZ(SAMPLE_HZ), .SEED(7),
        .GAIN_2G4(GAIN_2G4), .CENTRE_2G4_HZ(CENTRE_2G4_HZ), .Q_2G4(5.0), .NF_2G4_DB(2.0), .CUBIC_2G4(CUBIC_2G4),
        .GAIN_3G5(GAIN_3G5), .CENTRE_3G5_HZ(CENTRE_3G5_HZ), .Q_3G5(5.0), .NF_3G5_DB(2.0), .CUBIC_3G5(-0.5),
        .GAIN_5G2(GAIN_5G2), .CENTRE_5G2_HZ(CENTRE_5G2_HZ), .Q_5G2(5.0), .NF_5G2_DB(3.0), .CUBIC_5G2(-0.5),
        .GAIN_5G2_ALT(GAIN_5G2_ALT), .CENTRE_5G2_ALT_HZ(CENTRE_5G2_ALT_HZ), .Q_5G2_ALT(5.0),
        .NF_5G2_ALT_DB(3.0), .CUBIC_5G2_ALT(-0.5), .CUBIC_OUT(CUBIC_OUT)
    ) dut (
        .sample_clk(sample_clk), .band0(band0), .band1(band1),
        .rf_in(rf_in), .rf_out(rf_out), .band_unknown(band_unknown)
    );

    // Runs count samples of a tone and returns the output amplitude at its frequency
    // over the last measured samples.
    task automatic tone(input real frequency, input real amplitude, input int count, input int measured,
                        output real result);
        real in_phase, quadrature;
        in_phase = 0.0;
        quadrature = 0.0;
        for (int n = 0; n < count; n++) begin
            rf_in = amplitude * $sin(2.0 * PI * frequency * n / SAMPLE_HZ);
            #HALF_PERIOD_FS sample_clk = 1'b1;
            #HALF_PERIOD_FS sample_clk = 1'b0;
            if (n >= count - measured) begin
                // rf_out now holds the response to sample n
                in_phase += rf_out * $cos(2.0 * PI * frequency * n / SAMPLE_HZ);
                quadrature += rf_out * $sin(2.0 * PI * frequency * n / SAMPLE_HZ);
            end
        end
        result = 2.0 / measured * $sqrt(in_phase * in_phase + quadrature * quadrature);
    endtask

    task automatic check(input string name, input real value, input real expected, input real tolerance);
        if (value > expected + tolerance || value < expected - tolerance) begin
            $display("FAIL %s: %g, expected %g +/- %g", name, value, expected, tolerance);
            failures++;
        end else begin
            $display("pass %s: %g", name, value);
        end
    endtask

    function automatic real db(input real value);
        return 20.0 * $log10(value);
    endfunction

    real amplitude, gain_db, rejected, passed;

    initial begin
        // pins never driven read unknown from the first sample
        tone(CENTRE_2G4_HZ, 1e-3, 100, 50, amplitude);
        if (band_unknown !== 1'b1 || rf_out != 0.0) begin
            $display("FAIL undriven pins: band_unknown %b, rf_out %g", band_unknown, rf_out);
            failures++;
        end else begin
            $display("pass undriven pins flagged, output zero");
        end

        // tone at each centre against its gain, 1 mV so the cubic adds under 0.001 dB
        band1 = 1'b1; band0 = 1'b1;
        tone(CENTRE_2G4_HZ, 1e-3, 14000, 10000, amplitude);
        check("2.4 GHz mode gain (dB)", db(amplitude / 1e-3), db(GAIN_2G4), 0.02);
        band1 = 1'b0; band0 = 1'b1;
        tone(CENTRE_3G5_HZ, 1e-3, 14000, 10000, amplitude);
        check("3.5 GHz mode gain (dB)", db(amplitude / 1e-3), db(GAIN_3G5), 0.02);
        band1 = 1'b0; band0 = 1'b0;
        tone(CENTRE_5G2_HZ, 1e-3, 14000, 10000, amplitude);
        check("5.2 GHz mode gain (dB)", db(amplitude / 1e-3), db(GAIN_5G2), 0.02);
        band1 = 1'b1; band0 = 1'b0;
        tone(CENTRE_5G2_ALT_HZ, 1e-3, 14000, 10000, amplitude);
        check("fourth code gain (dB)", db(amplitude / 1e-3), db(GAIN_5G2_ALT), 0.02);

        // cubics: a 0.3 V tone at the 2.4 GHz centre is compressed to 1 + (3/4) cubic
        // amplitude^2 of its small-signal gain, ahead of the biquad and again behind it
        band1 = 1'b1; band0 = 1'b1;
        tone(CENTRE_2G4_HZ, 0.3, 14000, 10000, amplitude);
        gain_db = db(amplitude / 0.3 / GAIN_2G4);
        passed = GAIN_2G4 * 0.3 * (1.0 + 0.75 * CUBIC_2G4 * 0.09);
        check("compression at 0.3 V (dB)", gain_db,
              db((1.0 + 0.75 * CUBIC_2G4 * 0.09) * (1.0 + 0.75 * CUBIC_OUT * passed * passed)), 0.03);

        // A 3 V tone saturates instead of folding back. The drive is held at the
        // turning point's 0.544 V (x = 0.8165 V), so the fundamental lies between
        // that sine and its square wave, 0 to 2.1 dB above it. Folding back gives
        // 0.375 V, 3.2 dB below.
        tone(CENTRE_2G4_HZ, 3.0, 14000, 10000, amplitude);
        check("saturated output over the turning point's (dB)", db(amplitude / (GAIN_2G4 * 0.8165 * 2.0 / 3.0)),
              1.05, 1.05);

        // band change from 2.4 to 5.2 GHz mode under a 5 GHz tone, which the 2.4 GHz
        // biquad passes at gain / sqrt(1 + (5 (2 - 0.5))^2); full gain within 4000 samples after
        tone(CENTRE_5G2_HZ, 1e-3, 14000, 10000, rejected);
        band1 = 1'b0; band0 = 1'b0;
        tone(CENTRE_5G2_HZ, 1e-3, 14000, 10000, passed);
        check("5 GHz rejection in 2.4 GHz mode (dB)", db(rejected / passed), db(GAIN_2G4 / $sqrt(1.0 + 7.5 ** 2) / GAIN_5G2), 0.3);
        check("5.2 GHz mode gain after the change (dB)", db(passed / 1e-3), db(GAIN_5G2), 0.02);

        // a floating pin reads 0: band1 high and band0 floating is the fourth code
        band1 = 1'b1; band0 = 1'bz;
        tone(CENTRE_5G2_ALT_HZ, 1e-3, 14000, 10000, amplitude);
        check("floating band0 reads 0 (dB)", db(amplitude / 1e-3), db(GAIN_5G2_ALT), 0.02);
        if (band_unknown !== 1'b0) begin
            $display("FAIL floating band0 flagged unknown");
            failures++;
        end

        // an unknown pin selects no mode
        band1 = 1'b1; band0 = 1'bx;
        tone(CENTRE_2G4_HZ, 1e-3, 100, 50, amplitude);
        if (band_unknown !== 1'b1 || rf_out != 0.0) begin
            $display("FAIL unknown band0: band_unknown %b, rf_out %g", band_unknown, rf_out);
            failures++;
        end else begin
            $display("pass unknown band0 flagged, output zero");
        end

        if (failures == 0) begin
            $display("PASS chotune_tb");
        end else begin
            $display("FAIL chotune_tb: %0d checks", failures);
        end
        $finish;
    end

endmodule
