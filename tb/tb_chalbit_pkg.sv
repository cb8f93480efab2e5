// ------------------------------------------------------------------------------------------------
// tb_chalbit_pkg.sv: planted parts and P(one) for the logic benches
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

package tb_chalbit_pkg;

    // standard normal distribution (Abramowitz and Stegun 7.1.26, error below 1.5e-7)
    function automatic real phi(input real z);
        real x    = (z < 0.0 ? -z : z) / $sqrt(2.0);
        real t    = 1.0 / (1.0 + 0.3275911 * x);
        real poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
                    + t * (-1.453152027 + t * 1.061405429))));
        real erf  = 1.0 - poly * $exp(-x * x);
        return z >= 0.0 ? 0.5 * (1.0 + erf) : 0.5 * (1.0 - erf);
    endfunction

    // A planted part: a differential DAC with weights 2^k LSB, bits 6 and 7 off by dnl6 and dnl7
    // LSB (carry DNL dnl6 at 63/64 and 191/192, dnl7 - dnl6 at 127/128), and a balance current
    // at the continuous code `balance`, on the straight line between the codes round it and one
    // LSB a code beyond both ends. The part goes by its five figures, since Icarus 13 garbles
    // arrays held in a class.
    function automatic real weight(input real lsb, input real dnl6, input real dnl7, input int k);
        real w = real'(1 << k);
        if (k == 6) w += dnl6;
        if (k == 7) w += dnl7;
        return w * lsb;
    endfunction

    function automatic real dac(input real lsb, input real dnl6, input real dnl7, input int c);
        real full = 0.0;
        real sum  = 0.0;
        for (int k = 0; k < 8; k++) begin
            full += weight(lsb, dnl6, dnl7, k);
            if (c[k]) sum += weight(lsb, dnl6, dnl7, k);
        end
        return sum - full / 2.0;
    endfunction

    function automatic real balance_current(input real lsb, input real dnl6, input real dnl7,
                                            input real balance);
        int  low;
        real fraction;
        if (balance < 0.0)    return dac(lsb, dnl6, dnl7, 0) + balance * lsb;
        if (balance >= 255.0) return dac(lsb, dnl6, dnl7, 255) + (balance - 255.0) * lsb;
        low      = int'($floor(balance));
        fraction = balance - real'(low);
        return dac(lsb, dnl6, dnl7, low)
               + fraction * (dac(lsb, dnl6, dnl7, low + 1) - dac(lsb, dnl6, dnl7, low));
    endfunction

    // P(one) at a code, as the model draws it
    function automatic real p_one(input real lsb, input real sigma, input real dnl6,
                                  input real dnl7, input real balance, input int c);
        return phi((dac(lsb, dnl6, dnl7, c) - balance_current(lsb, dnl6, dnl7, balance)) / sigma);
    endfunction

    // the model's parameter file
    task automatic write_part(input string path, input real lsb, input real sigma,
                              input real dnl6, input real dnl7, input real balance);
        int fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "cannot write %s", path);
        $fwrite(fd, "i_dac0 %.12e\n", dac(lsb, dnl6, dnl7, 0));
        for (int k = 0; k < 8; k++)
            $fwrite(fd, "i_dac_bit%0d %.12e\n", k, dac(lsb, dnl6, dnl7, 1 << k));
        $fwrite(fd, "i_bal %.12e\n", balance_current(lsb, dnl6, dnl7, balance));
        $fwrite(fd, "sigma_i %.12e\n", sigma);
        $fclose(fd);
    endtask

endpackage
