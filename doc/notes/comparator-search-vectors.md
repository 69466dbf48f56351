# Comparator threshold search lost its vectors after reset

The first bisection in comparator_block failed at typ with "no such variable" on every step. Each reset and tran opens a new plot, and vectors made with let in the previous plot are no longer visible. The search now keeps its bounds and guess in shell variables (set) and reads the decision with meas after each run.
