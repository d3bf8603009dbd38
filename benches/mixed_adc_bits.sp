* ADC code bits from v(code), for benches/mixed.sp
bb0 b0 0 v = floor(v(code) / 1) - 2 * floor(v(code) / 2)
bb1 b1 0 v = floor(v(code) / 2) - 2 * floor(v(code) / 4)
bb2 b2 0 v = floor(v(code) / 4) - 2 * floor(v(code) / 8)
bb3 b3 0 v = floor(v(code) / 8) - 2 * floor(v(code) / 16)
bb4 b4 0 v = floor(v(code) / 16) - 2 * floor(v(code) / 32)
bb5 b5 0 v = floor(v(code) / 32) - 2 * floor(v(code) / 64)
bb6 b6 0 v = floor(v(code) / 64) - 2 * floor(v(code) / 128)
bb7 b7 0 v = floor(v(code) / 128) - 2 * floor(v(code) / 256)
bb8 b8 0 v = floor(v(code) / 256) - 2 * floor(v(code) / 512)
bb9 b9 0 v = floor(v(code) / 512) - 2 * floor(v(code) / 1024)
bb10 b10 0 v = floor(v(code) / 1024) - 2 * floor(v(code) / 2048)
bb11 b11 0 v = floor(v(code) / 2048) - 2 * floor(v(code) / 4096)
