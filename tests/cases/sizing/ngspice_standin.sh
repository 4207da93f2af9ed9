#!/bin/sh
# Stand-in ngspice for the sizing tests

# Take the batch command line that lace::spice::run gives
if [ "$#" -ne 2 ] || [ "$1" != "-b" ] || [ ! -f "$2" ]; then
    echo "Error: the stand-in takes -b and a deck, not: $*"
    exit 1
fi
deck=$2
echo "stand-in ngspice on $deck"

# Print each measure of STANDIN_MEASURES that the deck asks for
for pair in $STANDIN_MEASURES; do
    name=${pair%%=*}
    if grep -q "^meas tran $name " "$deck"; then
        printf '%-20s=  %s\n' "$name" "${pair#*=}"
    fi
done

# Echo what the deck echoes, its end mark included
sed -n 's/^echo //p' "$deck"
