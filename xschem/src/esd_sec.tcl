port in io
port out io
port VDDQ io
port VSS io
rail VDDQ VSS

# series poly
res R1 {P in M out B VSS} {W 5.73 L 2.3}
note {R1} "about 200 ohm with its head, so the gate diodes carry about 25 mA with the pad 5 V past a rail"
note {R1} "5.73 um wide for that current, and short, so it adds little capacitance to the pad"

# gate-side diodes
diode D1 {a VSS c out} {model diode_pw2nd_05v5_esd area 2.5 perim 11}
diode D2 {a out c VDDQ} {model diode_pd2nw_05v5_esd area 2.5 perim 11}
note {D1 D2} "0.5 by 5 um stripes keep the perimeter for current and halve the area, and clamp the preamp gates within a diode drop of the rails behind R1"
