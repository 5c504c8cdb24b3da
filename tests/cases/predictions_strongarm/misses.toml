# no point is listed as a miss
