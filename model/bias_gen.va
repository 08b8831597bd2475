// Constant-gm bias generator: four 20 uA PMOS outputs against temperature and supply.

`include "disciplines.vams"
`include "constants.vams"

module bias_gen(VDD, VSS, IOUT1, IOUT2, IOUT3, IOUT4);
    inout VDD, VSS, IOUT1, IOUT2, IOUT3, IOUT4;
    electrical VDD, VSS, IOUT1, IOUT2, IOUT3, IOUT4;

    // CORE
    parameter real imaster = 10e-6 from (0:inf);   // master sink current at tfit, vfit (A)
    parameter real tfit = 32.5;                      // middle fitted temperature (C)
    parameter real tc1 = 0.0;                        // first-order temperature coefficient (1/K)
    parameter real tc2 = 0.0;                        // second-order temperature coefficient (1/K^2)
    parameter real vfit = 1.8 from (0:inf);         // supply at which imaster was fitted (V)
    parameter real kvdd = 0.0;                       // supply coefficient of the core (1/V)

    // MIRROR AND OUTPUTS
    parameter real ratio1 = 2.0 from (0:inf);       // slave to master current ratio, each output
    parameter real ratio2 = 2.0 from (0:inf);
    parameter real ratio3 = 2.0 from (0:inf);
    parameter real ratio4 = 2.0 from (0:inf);
    parameter real gout = 0.0 from [0:inf);         // output conductance of a slave (S)
    parameter real vsdfit = 0.8;                     // slave VSD at which the ratios were fitted (V)
    parameter real vknee = 0.05 from (0:inf);       // compliance knee, below the slave's VDSAT (V)

    real dt, imirror, vsd1, vsd2, vsd3, vsd4;

    analog function real compliance;
        input vsd, knee;
        real vsd, knee;
        compliance = (vsd > 0.0) ? tanh(vsd / knee) : 0.0;
    endfunction

    analog begin
        dt = $temperature - (tfit + `P_CELSIUS0);
        imirror = imaster * (1.0 + tc1 * dt + tc2 * dt * dt) * (1.0 + kvdd * (V(VDD, VSS) - vfit));

        vsd1 = V(VDD, IOUT1);
        vsd2 = V(VDD, IOUT2);
        vsd3 = V(VDD, IOUT3);
        vsd4 = V(VDD, IOUT4);

        I(VDD, IOUT1) <+ (ratio1 * imirror + gout * (vsd1 - vsdfit)) * compliance(vsd1, vknee);
        I(VDD, IOUT2) <+ (ratio2 * imirror + gout * (vsd2 - vsdfit)) * compliance(vsd2, vknee);
        I(VDD, IOUT3) <+ (ratio3 * imirror + gout * (vsd3 - vsdfit)) * compliance(vsd3, vknee);
        I(VDD, IOUT4) <+ (ratio4 * imirror + gout * (vsd4 - vsdfit)) * compliance(vsd4, vknee);
    end
endmodule
