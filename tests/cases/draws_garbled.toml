# Deviates of md_dc with two faults: the copy into Y is missing, and the second draw of the loop has
# three positions.
loop = [[0.0, 0.0, 0.0, 0.0],
        [0.0, 0.0, 0.0]]
c1 = [[1.0], [1.0]]
output_threshold = [[0.0], [0.0]]
output_gain = [[0.0], [0.0]]
reference_cells = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
                   [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]
base_cells = [[0.0, 0.0, 0.0, 0.0],
              [0.0, 0.0, 0.0, 0.0]]
bit_cells = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
             [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]
