* rescap/typical
