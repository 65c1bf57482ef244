# Deviates of three draws of md_dc, in standard deviations, one row a draw, for a trim of 4 bits on
# 4 base units: 11 whole cells and the half cell in the reference, 4 base cells, and the bit cells
# of T0, T1 (two), T2 (four) and T3 (eight) in that order. Draw 1 has c1 one sigma high, draw 2 as
# well with the one cell of T0 one sigma high, and draw 3 c1 a hundred sigma high, beyond the trim.
loop = [[0.0, 0.0, 0.0, 0.0],
        [0.0, 0.0, 0.0, 0.0],
        [0.0, 0.0, 0.0, 0.0]]
c1 = [[1.0], [1.0], [100.0]]
copy = [[0.0], [0.0], [0.0]]
output_threshold = [[0.0], [0.0], [0.0]]
output_gain = [[0.0], [0.0], [0.0]]
reference_cells = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
                   [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
                   [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]
base_cells = [[0.0, 0.0, 0.0, 0.0],
              [0.0, 0.0, 0.0, 0.0],
              [0.0, 0.0, 0.0, 0.0]]
bit_cells = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
             [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
             [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]
