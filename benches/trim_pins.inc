* TRIM pins, each driven through 1 kOhm; code 0 until the deck alters vtrim0 to vtrim4
vtrim0 tdrv0 0 0
vtrim1 tdrv1 0 0
vtrim2 tdrv2 0 0
vtrim3 tdrv3 0 0
vtrim4 tdrv4 0 0
rtrim0 tdrv0 trim0 1k
rtrim1 tdrv1 trim1 1k
rtrim2 tdrv2 trim2 1k
rtrim3 tdrv3 trim3 1k
rtrim4 tdrv4 trim4 1k
