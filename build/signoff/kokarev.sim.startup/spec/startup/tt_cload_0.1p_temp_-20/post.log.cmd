cd /work/main && bash -e -o pipefail -c 'python3 -m kokarev.settle $SIGNOFF_DIR/startup.txt --start 20e-6 --code 7'
