// ------------------------------------------------------------------------------------------------
// chalbit_model.sv: real-number model of the Chalbit macro
// ------------------------------------------------------------------------------------------------
// P(one) = Phi((I_dac(code) - I_bal) / sigma_I). Every current comes from a parameter file that the
// model bench writes from block simulations at the corner, temperature and mismatch draw:
//   i_dac0                 I(tp) - I(tn) at code 0 (A)
//   i_dac_bit0..i_dac_bit7 I(tp) - I(tn) with that bit alone set (A)
//   i_bal                  total tilt at which the decision flips (A)
//   sigma_i                noise current of the ring, an estimate from .noise (A)

module chalbit_model #(
    parameter int SEED = 1
) (
    input  logic       clk,
    input  logic [7:0] code,
    output logic       bit_out
);

    real i_dac0;
    real i_dac_bit [8];
    real i_bal;
    real sigma_i;
    bit  loaded = 0;

    int  seed = SEED;

    // parameter file
    task automatic load(input string path);
        int    fd;
        int    n;
        string name;
        real   value;
        int    seen;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "chalbit_model: cannot open %s", path);
        seen = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s %f\n", name, value);
            if (n != 2) begin
                if ($feof(fd) && n <= 0) break;
                $fatal(1, "chalbit_model: unreadable line in %s", path);
            end
            if      (name == "i_dac0")     begin i_dac0 = value;       seen |= 1 << 0;  end
            else if (name == "i_dac_bit0") begin i_dac_bit[0] = value; seen |= 1 << 1;  end
            else if (name == "i_dac_bit1") begin i_dac_bit[1] = value; seen |= 1 << 2;  end
            else if (name == "i_dac_bit2") begin i_dac_bit[2] = value; seen |= 1 << 3;  end
            else if (name == "i_dac_bit3") begin i_dac_bit[3] = value; seen |= 1 << 4;  end
            else if (name == "i_dac_bit4") begin i_dac_bit[4] = value; seen |= 1 << 5;  end
            else if (name == "i_dac_bit5") begin i_dac_bit[5] = value; seen |= 1 << 6;  end
            else if (name == "i_dac_bit6") begin i_dac_bit[6] = value; seen |= 1 << 7;  end
            else if (name == "i_dac_bit7") begin i_dac_bit[7] = value; seen |= 1 << 8;  end
            else if (name == "i_bal")      begin i_bal = value;        seen |= 1 << 9;  end
            else if (name == "sigma_i")    begin sigma_i = value;      seen |= 1 << 10; end
        end
        $fclose(fd);
        if (seen != 'h7ff) $fatal(1, "chalbit_model: %s lacks a parameter (found mask %h)", path, seen);
        if (!(sigma_i > 0.0)) $fatal(1, "chalbit_model: sigma_i is not positive in %s", path);
        loaded = 1;
    endtask

    // DAC by superposition of its bits
    function automatic real i_dac(input logic [7:0] c);
        real sum = i_dac0;
        for (int k = 0; k < 8; k++)
            if (c[k]) sum += i_dac_bit[k] - i_dac0;
        return sum;
    endfunction

    // residual tilt in noise units
    function automatic real z_tilt(input logic [7:0] c);
        return (i_dac(c) - i_bal) / sigma_i;
    endfunction

    // standard normal, Box-Muller
    function automatic real uniform01();
        int unsigned r = $random(seed);
        return (real'(r) + 0.5) / 4294967296.0;
    endfunction

    function automatic real normal();
        real u1 = uniform01();
        real u2 = uniform01();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // one decision a release, valid after clk falls
    // Only a fall from 1 is a release: clk leaving x for 0 at a reset is none.
    initial bit_out = 1'b0;
    logic clk_high = 1'b0;

    always @(clk) begin
        if (clk === 1'b0 && clk_high) begin
            if (!loaded) $fatal(1, "chalbit_model: released before a parameter file was loaded");
            if ($isunknown(code)) $fatal(1, "chalbit_model: code is unknown at a release");
            bit_out <= (i_dac(code) - i_bal + sigma_i * normal()) > 0.0;
        end
        clk_high = (clk === 1'b1);
    end

endmodule
