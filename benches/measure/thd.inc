* THD of the vector signal over a whole number of periods
.control
* The caller keeps exactly two periods in 512 points, a power of two as the fft wants,
* so the fundamental is bin 2.
linearize signal
set specwindow=none
fft signal
let spectrum = mag(signal)
let h1 = spectrum[2]
let harmonics = spectrum[4] ^ 2 + spectrum[6] ^ 2 + spectrum[8] ^ 2 + spectrum[10] ^ 2 + spectrum[12] ^ 2 + spectrum[14] ^ 2
let thd_db = db(sqrt(harmonics) / h1)
let fundamental_ua = h1 * 1e6
print thd_db fundamental_ua
.endc
