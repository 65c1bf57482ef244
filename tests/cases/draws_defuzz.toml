# Deviates of two draws of defuzz_dc, in standard deviations, one row a draw, for a trim of 4 bits on
# 4 base units. The loop's positions run QX, QY, QW, QO; the scaler units run scaler by scaler, each
# its input unit, its NUM units and its DEN unit.
loop = [[0.0, 0.3, -0.3, -0.9],
        [-0.5, -1.0, 0.1, 1.3]]
c1 = [[-0.5], [-0.6]]
copy = [[0.5], [0.4]]
output_threshold = [[0.1], [-0.9]]
output_gain = [[0.0], [0.7]]
reference_cells = [[-1.3, -0.5, -1.9, -1.3, -1.8, -0.2, -1.3, 0.3, 0.2, -0.2, -2.5, -0.5],
                   [0.0, 0.1, -1.5, -0.5, -1.0, -0.8, 1.1, -0.8, 0.0, 0.9, -0.6, -0.1]]
base_cells = [[0.1, 0.1, -1.2, 0.1],
              [1.4, -1.5, 0.9, 0.1]]
bit_cells = [[-0.6, 2.0, 0.8, -1.2, 0.1, 0.6, -0.2, 0.7, -0.1, 0.7, 1.4, -0.7, 0.2, -0.5, 0.1],
             [-1.2, -0.6, -0.2, 0.9, 1.1, -1.3, -0.8, 0.6, -2.0, -0.5, -0.1, 1.3, 0.7, -0.3, -0.4]]
scaler_units = [[-0.3, 1.5, -0.4, -0.3, 0.4, -0.1, -0.2, -1.1, 0.0, -0.4, 1.2, 0.7, 0.0, 0.7, -0.3, 1.1, 0.0,
                 0.6, -1.3, 0.3, -1.7, -2.0, -0.3, -0.9, 0.2],
                [2.2, -0.8, -0.6, 0.2, 0.5, -0.2, -0.2, 0.7, 0.5, -1.0, -0.1, 0.0, -1.1, 0.3, -0.9, 1.0, 0.2,
                 0.1, -0.6, -0.1, -2.0, -1.1, 0.4, -2.1, 0.8]]
