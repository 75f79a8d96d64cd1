* rescap/high
