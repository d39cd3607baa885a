// an OpenMP region entered outside a team runs on the calling thread, as one of one
void GOMP_parallel(void (*body)(void *), void *data, unsigned threads, unsigned flags)
{
    (void) threads;
    (void) flags;
    body(data);
}
