# edits of the built typ characterisation, judged against the decks' own figures
# shift sets the entry to the hand figure moved by `by` tolerances, scale multiplies it

[[case]]
name = "ncl_th23_1 delay above the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "delay"
by = 1.02
failing = ["delay"]

[[case]]
name = "ncl_th23_1 delay below the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "delay"
by = -1.02
failing = ["delay"]

[[case]]
name = "ncl_th23_1 delay above the hand figure, inside the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "delay"
by = 0.98
failing = []

[[case]]
name = "ncl_th23_1 delay below the hand figure, inside the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "delay"
by = -0.98
failing = []

[[case]]
name = "ncl_th23_1 transition above the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "transition"
by = 1.02
failing = ["transition"]

[[case]]
name = "ncl_th23_1 transition below the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "transition"
by = -1.02
failing = ["transition"]

[[case]]
name = "ncl_th23_1 transition above the hand figure, inside the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "transition"
by = 0.98
failing = []

[[case]]
name = "ncl_th23_1 transition below the hand figure, inside the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "transition"
by = -0.98
failing = []

[[case]]
name = "ncl_th22r_1 delay above the limit"
cell = "ncl_th22r_1"
edit = "shift"
figure = "delay"
by = 1.02
failing = ["delay"]

[[case]]
name = "ncl_th22r_1 delay below the limit"
cell = "ncl_th22r_1"
edit = "shift"
figure = "delay"
by = -1.02
failing = ["delay"]

[[case]]
name = "ncl_th22r_1 delay above the hand figure, inside the limit"
cell = "ncl_th22r_1"
edit = "shift"
figure = "delay"
by = 0.98
failing = []

[[case]]
name = "ncl_th22r_1 delay below the hand figure, inside the limit"
cell = "ncl_th22r_1"
edit = "shift"
figure = "delay"
by = -0.98
failing = []

[[case]]
name = "ncl_th22r_1 transition above the limit"
cell = "ncl_th22r_1"
edit = "shift"
figure = "transition"
by = 1.02
failing = ["transition"]

[[case]]
name = "ncl_th22r_1 transition below the limit"
cell = "ncl_th22r_1"
edit = "shift"
figure = "transition"
by = -1.02
failing = ["transition"]

[[case]]
name = "ncl_th22r_1 transition above the hand figure, inside the limit"
cell = "ncl_th22r_1"
edit = "shift"
figure = "transition"
by = 0.98
failing = []

[[case]]
name = "ncl_th22r_1 transition below the hand figure, inside the limit"
cell = "ncl_th22r_1"
edit = "shift"
figure = "transition"
by = -0.98
failing = []

[[case]]
name = "leakage current above the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "current"
by = 1.02
failing = ["current"]

[[case]]
name = "leakage current below the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "current"
by = -1.02
failing = ["current"]

[[case]]
name = "leakage current above the hand sum, inside the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "current"
by = 0.98
failing = []

[[case]]
name = "leakage current below the hand sum, inside the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "current"
by = -0.98
failing = []

[[case]]
name = "leakage current halved"
cell = "ncl_th23_1"
edit = "scale"
figure = "current"
by = 0.5
failing = ["current"]

[[case]]
name = "leakage current doubled"
cell = "ncl_th23_1"
edit = "scale"
figure = "current"
by = 2.0
failing = ["current"]

[[case]]
name = "leakage power above the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "power"
by = 1.02
failing = ["power"]

[[case]]
name = "leakage power below the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "power"
by = -1.02
failing = ["power"]

[[case]]
name = "leakage power above the hand sum, inside the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "power"
by = 0.98
failing = []

[[case]]
name = "leakage power below the hand sum, inside the limit"
cell = "ncl_th23_1"
edit = "shift"
figure = "power"
by = -0.98
failing = []

[[case]]
name = "leakage power halved"
cell = "ncl_th23_1"
edit = "scale"
figure = "power"
by = 0.5
failing = ["power"]

[[case]]
name = "leakage power doubled"
cell = "ncl_th23_1"
edit = "scale"
figure = "power"
by = 2.0
failing = ["power"]

[[case]]
name = "ncl_th23_1 rise and fall tables of A swapped"
cell = "ncl_th23_1"
edit = "swap_tables"
failing = ["delay", "transition"]

[[case]]
name = "ncl_th22r_1 rise and fall tables of A swapped"
cell = "ncl_th22r_1"
edit = "swap_tables"
failing = ["delay", "transition"]

[[case]]
name = "ncl_th23_1 rise and fall labels of A swapped"
cell = "ncl_th23_1"
edit = "swap_labels"
error = "the table is for"

[[case]]
name = "ncl_th22r_1 rise and fall labels of A swapped"
cell = "ncl_th22r_1"
edit = "swap_labels"
error = "the table is for"
