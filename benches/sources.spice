* prism-biquad bench sources

* supply and trim pins, default code 0111
.param trim_code=7
vdd vdd 0 {vdd}
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}

* sensor source impedance, returned to the pin voltage
rsensor iin vpin 200k
csensor iin vpin 1p
vpin vpin 0 1
