// hutil_model: the loop model's command line.
#include "hutil_model.h"
#include "cases.h"

#include <cmath>
#include <cstdio>
#include <cstring>
#include <stdexcept>

int main(int argc, char** argv) {
    try {
        if (argc < 3) throw std::runtime_error("usage: hutil_model PARAMS figures|settle|charge ...");
        hutil::Params p = hutil::Params::read(argv[1]);
        if (!std::strcmp(argv[2], "figures") && argc == 3) return hutil::figures(p);
        if (!std::strcmp(argv[2], "settle") && argc == 5) return hutil::settle(p, argv[3], argv[4]);
        if (!std::strcmp(argv[2], "charge") && argc == 5) return hutil::charges(p, argv[3], argv[4]);
        throw std::runtime_error("unknown command or wrong arguments");
    } catch (const std::exception& e) {
        std::fprintf(stderr, "hutil_model: %s\n", e.what());
        return 2;
    }
}
