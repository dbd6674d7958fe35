// ---------------------------------------------------------------------------
// check.hpp     Check macros of the C++ tests
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>

inline int checks_run    = 0;
inline int checks_failed = 0;

inline void check_that(bool passed, const char* text, const char* file, int line)
{
    ++checks_run;
    if (passed)
        return;
    ++checks_failed;
    std::fprintf(stderr, "%s:%d: FAILED %s\n", file, line, text);
}

inline void check_near(double actual, double expected, double tolerance, const char* text,
                       const char* file, int line)
{
    ++checks_run;
    if (std::fabs(actual - expected) <= tolerance)
        return;
    ++checks_failed;
    std::fprintf(stderr, "%s:%d: FAILED %s is %.12g, expected %.12g within %.3g\n", file, line,
                 text, actual, expected, tolerance);
}

inline int check_summary(const char* program)
{
    std::printf("%s: %d checks, %d failed\n", program, checks_run, checks_failed);
    return checks_failed == 0 ? 0 : 1;
}

#define CHECK(condition) check_that((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) \
    check_near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)
