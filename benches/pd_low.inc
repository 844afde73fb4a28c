* Power-down held low
Vpd ppd 0 0
Rpd ppd pd 1k
