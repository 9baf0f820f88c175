[filter
name = "ecg_lpf"
kit = 
