* The cells of bench bypass
* deconv, extracted by Magic
R1 a b 1k
