import re
import sys
from collections import defaultdict

from merge_fingers import number

# signal nets of each half, as Magic names them in the flat netlist of the pair
NETS = {
    "in": ("inp", "inn"),
    "x": ("xp_x", "xn_x"),
    "out": ("outp", "outn"),
    "M3 gate (g3)": ("xp_xfb_g3", "xn_xfb_g3"),
    "M5 gate (g5)": ("xp_xadd_g5", "xn_xadd_g5"),
    "M4A gate (g4a)": ("xp_xff_g4a", "xn_xff_g4a"),
    "M4B gate (g4b)": ("xp_xff_g4b", "xn_xff_g4b"),
    "M1 drain (d1)": ("xp_xin_d1", "xn_xin_d1"),
    "f2": ("xp_xfb_f2", "xn_xfb_f2"),
    "M3 source (s3)": ("xp_xfb_s3", "xn_xfb_s3"),
    "M5 source (s5)": ("xp_xadd_s5", "xn_xadd_s5"),
    "M4A drain (d4a)": ("xp_xff_d4a", "xn_xff_d4a"),
    "M4B drain (d4b)": ("xp_xff_d4b", "xn_xff_d4b"),
}
SUPPLIES = ("vss", "vdd")

total = defaultdict(float)
grounded = defaultdict(float)
for line in open(sys.argv[1]):
    fields = line.split()
    if len(fields) < 4 or not re.fullmatch(r"C\w*", fields[0], re.I):
        continue
    farads = number(fields[3])
    first, second = fields[1:3]
    for net, other in ((first, second), (second, first)):
        total[net] += farads
        if other in SUPPLIES:
            grounded[net] += farads

missing = [net for pair in NETS.values() for net in pair if net not in total]
if missing:
    sys.exit(f"no extracted capacitance on {', '.join(missing)}")

# beside each 30 x 30 um MIM device, Magic extracts about 3 fF between its plates and 4 fF from its
# top plate to the substrate, although the bottom plate shields the top one
print("| net | Xp total (fF) | Xn total (fF) | Xp to vss and vdd (fF) |")
print("|---|---|---|---|")
for name, (p, n) in NETS.items():
    print(f"| {name} | {total[p] * 1e15:.1f} | {total[n] * 1e15:.1f} | {grounded[p] * 1e15:.1f} |")
