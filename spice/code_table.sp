* neutralization code of each process corner, by process_index (0 typical, 1 slow, 2 fast)
* the code chosen at typical serves every corner until the trim search runs over the corners
.param table_code = {process_index == 1 ? 4 : (process_index == 2 ? 4 : 4)}
.param table_bit0 = {table_code - 2*floor(table_code/2)}
.param table_bit1 = {floor(table_code/2) - 2*floor(table_code/4)}
.param table_bit2 = {floor(table_code/4)}
